#pragma once

#include <sys/resource.h>

#include <filesystem>
#include <string>
#include <vector>

namespace icorra {

namespace fs = std::filesystem;

struct Finished {
    int status = 0;
    struct rusage usage {};
};

// Runs a program found on PATH in a folder, with no standard input and its output in files; an
// empty error path sends standard error to the output file. Throws only when it cannot run it;
// a program that is not on PATH exits with 127.
Finished run_program(const fs::path& folder, const std::vector<std::string>& arguments, const fs::path& output,
                     const fs::path& errors = {});

bool exited_cleanly(const Finished& finished);

// "status N" or "signal N"
std::string exit_text(const Finished& finished);

}
