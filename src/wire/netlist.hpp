#pragma once

#include "wire/network.hpp"

#include <filesystem>
#include <string>

namespace icorra::wire {

Network read_network(const std::filesystem::path& file);

// source names the text in every error, and its stem names the network
Network parse_network(const std::string& text, const std::string& source);

}
