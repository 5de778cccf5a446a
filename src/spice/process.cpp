#include "spice/process.hpp"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <stdexcept>

namespace icorra {

Finished run_program(const fs::path& folder, const std::vector<std::string>& arguments, const fs::path& output,
                     const fs::path& errors) {
    if (arguments.empty())
        throw std::runtime_error("no program to run in " + folder.string());

    // everything the child needs is prepared before the fork
    std::string directory = folder.string(), out_name = fs::absolute(output).string();
    std::string err_name = errors.empty() ? "" : fs::absolute(errors).string();
    std::vector<char*> argv;
    for (const auto& argument : arguments)
        argv.push_back(const_cast<char*>(argument.c_str()));
    argv.push_back(nullptr);

    pid_t child = fork();
    if (child < 0)
        throw std::runtime_error("cannot start " + arguments.front() + " in " + directory);
    if (child == 0) {
        if (chdir(directory.c_str()) != 0)
            _exit(126);
        int nothing = open("/dev/null", O_RDONLY);
        int out = open(out_name.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        int err = err_name.empty() ? out : open(err_name.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (nothing < 0 || out < 0 || err < 0)
            _exit(126);
        dup2(nothing, 0);
        dup2(out, 1);
        dup2(err, 2);
        setenv("OMP_NUM_THREADS", "1", 1);
        execvp(argv.front(), argv.data());
        _exit(127);
    }

    Finished finished;
    while (wait4(child, &finished.status, 0, &finished.usage) < 0)
        if (errno != EINTR)
            throw std::runtime_error("lost the " + arguments.front() + " process in " + directory);
    return finished;
}

bool exited_cleanly(const Finished& finished) {
    return WIFEXITED(finished.status) && WEXITSTATUS(finished.status) == 0;
}

std::string exit_text(const Finished& finished) {
    return WIFEXITED(finished.status) ? "status " + std::to_string(WEXITSTATUS(finished.status))
                                      : "signal " + std::to_string(WTERMSIG(finished.status));
}

}
