#pragma once

#include <filesystem>
#include <string>

namespace icorra {

// Width times height of the macro's SIZE, in square micrometres.
double macro_area(const std::filesystem::path& lef, const std::string& macro);

}
