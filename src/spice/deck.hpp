#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace icorra {

namespace fs = std::filesystem;

// Fields are written {name}; a brace that is not a known field name is an error,
// so SPICE expressions in templates are quoted with single quotes.
std::string render(const std::string& text, const std::map<std::string, std::string>& fields,
                   const std::string& source);

std::string read_text(const fs::path& path);
void write_text(const fs::path& path, const std::string& text);

struct ModelSet {
    std::vector<std::string> lines;
    std::vector<fs::path> files;
};

ModelSet model_section(const fs::path& library, const std::string& section);

std::string spice_number(double value);
// values separated by blanks, as a PWL source takes them
std::string spice_list(const std::vector<double>& values);

// one number as a printf pattern writes it
std::string formatted(const char* pattern, double value);

}
