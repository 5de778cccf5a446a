#pragma once

#include <filesystem>
#include <map>
#include <mutex>
#include <optional>
#include <string>
#include <vector>

namespace icorra {

namespace fs = std::filesystem;

std::string sha256_hex(const std::string& data);

std::vector<fs::path> included_files(const std::string& deck, const fs::path& folder);

class Cache {
public:
    Cache(fs::path folder, std::string version_line);
    std::string key(const std::string& deck, const fs::path& folder);
    std::optional<std::string> get(const std::string& key) const;
    void put(const std::string& key, const std::string& text) const;

private:
    std::string file_digest(const fs::path& path);
    fs::path folder_;
    std::string version_;
    std::mutex lock_;
    std::map<fs::path, std::string> digests_;
};

}
