#pragma once

#include <filesystem>
#include <string>

namespace icorra {

double macro_area(const std::filesystem::path& lef, const std::string& macro);

}
