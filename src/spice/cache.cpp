#include "spice/cache.hpp"

#include "spice/deck.hpp"

#include <openssl/evp.h>

#include <algorithm>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace icorra {

std::string sha256_hex(const std::string& data) {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (!EVP_Digest(data.data(), data.size(), digest, &length, EVP_sha256(), nullptr))
        throw std::runtime_error("SHA-256 failed");
    static const char* hex = "0123456789abcdef";
    std::string text;
    for (unsigned int i = 0; i < length; ++i) {
        text += hex[digest[i] >> 4];
        text += hex[digest[i] & 15];
    }
    return text;
}

static void follow(const std::string& text, const fs::path& folder, std::set<fs::path>& seen,
                   std::vector<fs::path>& found) {
    static const std::regex card("^\\s*\\.(include|inc|lib)\\s+[\"']?([^\"'\\s]+)[\"']?.*", std::regex::icase);
    std::istringstream lines(text);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line)) {
        if (!std::regex_match(line, match, card))
            continue;
        fs::path path = match[2].str();
        if (path.is_relative())
            path = folder / path;
        path = path.lexically_normal();
        if (!fs::exists(path))
            throw std::runtime_error("included file " + path.string() + " does not exist");
        if (!seen.insert(path).second)
            continue;
        found.push_back(path);
        follow(read_text(path), path.parent_path(), seen, found);
    }
}

std::vector<fs::path> included_files(const std::string& deck, const fs::path& folder) {
    std::set<fs::path> seen;
    std::vector<fs::path> found;
    follow(deck, folder, seen, found);
    std::sort(found.begin(), found.end());
    return found;
}

Cache::Cache(fs::path folder, std::string version_line)
    : folder_(std::move(folder)), version_(std::move(version_line)) {
    fs::create_directories(folder_);
}

std::string Cache::file_digest(const fs::path& path) {
    std::lock_guard<std::mutex> guard(lock_);
    auto found = digests_.find(path);
    if (found != digests_.end())
        return found->second;
    return digests_[path] = sha256_hex(read_text(path));
}

std::string Cache::key(const std::string& deck, const fs::path& folder) {
    std::string material = "deck\n" + deck + "\nngspice\n" + version_ + "\n";
    for (const auto& path : included_files(deck, folder))
        material += path.string() + " " + file_digest(path) + "\n";
    return sha256_hex(material);
}

std::optional<std::string> Cache::get(const std::string& key) const {
    fs::path path = folder_ / key.substr(0, 2) / (key + ".txt");
    if (!fs::exists(path))
        return std::nullopt;
    return read_text(path);
}

void Cache::put(const std::string& key, const std::string& text) const {
    write_text(folder_ / key.substr(0, 2) / (key + ".txt"), text);
}

}
