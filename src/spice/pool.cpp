#include "spice/pool.hpp"

#include "spice/deck.hpp"
#include "spice/process.hpp"

#include <fcntl.h>
#include <sched.h>
#include <sys/file.h>
#include <unistd.h>

#include <array>
#include <cstdio>
#include <exception>
#include <future>
#include <stdexcept>

namespace icorra {

void Usage::add(const Outcome& outcome) {
    if (outcome.cached) {
        ++cached;
        return;
    }
    ++processes;
    transients += outcome.transients;
    cpu_seconds += outcome.cpu_seconds;
    max_rss_kb = std::max(max_rss_kb, outcome.max_rss_kb);
}

int available_cores() {
    cpu_set_t set;
    CPU_ZERO(&set);
    if (sched_getaffinity(0, sizeof set, &set) != 0)
        return 1;
    return std::max(1, CPU_COUNT(&set));
}

std::string ngspice_version_line() {
    FILE* pipe = popen("ngspice --version 2>&1", "r");
    if (!pipe)
        throw std::runtime_error("ngspice cannot be started");
    std::string text;
    std::array<char, 256> buffer;
    while (fgets(buffer.data(), buffer.size(), pipe))
        text += buffer.data();
    int status = pclose(pipe);
    size_t at = text.find("ngspice-");
    if (status != 0 || at == std::string::npos)
        throw std::runtime_error("ngspice is missing or gives no version (\"ngspice --version\")");
    size_t end = text.find('\n', at);
    std::string line = text.substr(at, end == std::string::npos ? std::string::npos : end - at);
    if (line.rfind("ngspice-45 ", 0) != 0 && line != "ngspice-45")
        throw std::runtime_error("icorra needs ngspice 45, and PATH gives \"" + line +
                                 "\" (Debian ships only ngspice 44)");
    return line;
}

struct Pool::Task {
    const Job* job;
    std::promise<Outcome> promise;
};

static const char* spice_init = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n";

Pool::Pool(fs::path run_folder, fs::path cache_folder, int workers)
    : run_folder_(std::move(run_folder)), cache_(std::move(cache_folder), ngspice_version_line()) {
    if (workers < 1)
        throw std::runtime_error("the job pool needs at least one worker");
    fs::create_directories(run_folder_);
    lock_file_ = open((run_folder_ / "lock").c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
    if (lock_file_ < 0 || flock(lock_file_, LOCK_EX | LOCK_NB) != 0) {
        if (lock_file_ >= 0)
            close(lock_file_);
        throw std::runtime_error("run folder " + run_folder_.string() + " is in use by another icorra");
    }
    for (int worker = 0; worker < workers; ++worker) {
        fs::path folder = run_folder_ / ("w" + std::to_string(worker));
        fs::create_directories(folder);
        write_text(folder / ".spiceinit", spice_init);
        threads_.emplace_back(&Pool::work, this, worker);
    }
}

Pool::~Pool() {
    {
        std::lock_guard<std::mutex> guard(lock_);
        stopping_ = true;
    }
    wake_.notify_all();
    for (auto& thread : threads_)
        thread.join();
    close(lock_file_);
}

std::vector<Outcome> Pool::run(const std::vector<Job>& jobs) {
    std::vector<std::future<Outcome>> futures;
    {
        std::lock_guard<std::mutex> guard(lock_);
        for (const auto& job : jobs) {
            auto task = std::make_shared<Task>();
            task->job = &job;
            futures.push_back(task->promise.get_future());
            queue_.push_back(task);
        }
    }
    wake_.notify_all();
    std::vector<Outcome> outcomes;
    std::exception_ptr failure;
    for (auto& future : futures) {
        try {
            outcomes.push_back(future.get());
        } catch (...) {
            if (!failure)
                failure = std::current_exception();
            outcomes.emplace_back();
        }
    }
    if (failure)
        std::rethrow_exception(failure);
    return outcomes;
}

void Pool::keep_decks(const fs::path& folder) {
    kept_decks_ = folder;
    write_text(folder / ".spiceinit", spice_init);
}

fs::path Pool::keep(const Job& job) const {
    fs::path path = run_folder_ / "failed" / job.name / "deck.sp";
    write_text(path, job.deck);
    return path;
}

void Pool::work(int worker) {
    fs::path folder = run_folder_ / ("w" + std::to_string(worker));
    for (;;) {
        std::shared_ptr<Task> task;
        {
            std::unique_lock<std::mutex> guard(lock_);
            wake_.wait(guard, [this] { return stopping_ || !queue_.empty(); });
            if (queue_.empty())
                return;
            task = queue_.front();
            queue_.pop_front();
        }
        try {
            task->promise.set_value(execute(*task->job, folder));
        } catch (...) {
            task->promise.set_exception(std::current_exception());
        }
    }
}

Outcome Pool::execute(const Job& job, const fs::path& folder) {
    Outcome outcome;
    outcome.transients = job.transients;
    if (!kept_decks_.empty())
        write_text(kept_decks_ / (job.name + ".sp"), job.deck);
    std::string key = cache_.key(job.deck, folder);
    if (auto text = cache_.get(key)) {
        outcome.output = parse_values(*text, job.names, job.points, "cache entry " + key + " of " + job.name);
        outcome.cached = true;
        return outcome;
    }

    // ngspice in the worker's folder
    write_text(folder / "deck.sp", job.deck);
    fs::path out = folder / "deck.log", err = folder / "deck.err";
    Finished finished = run_program(folder, {"ngspice", "-b", "deck.sp"}, out, err);
    const struct rusage& usage = finished.usage;
    outcome.cpu_seconds = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
                          usage.ru_stime.tv_usec * 1e-6;
    outcome.max_rss_kb = usage.ru_maxrss;
    // a worker reuses its folder, so a failed deck is kept apart
    fs::path kept = run_folder_ / "failed" / job.name;
    std::string where = job.name + " (deck " + (kept / "deck.sp").string() + ")";
    try {
        if (!exited_cleanly(finished))
            throw std::runtime_error(where + ": ngspice exited with " + exit_text(finished));
        std::string text = read_text(out);
        outcome.output = parse_output(text, read_text(err), job.names, job.points, where);
        if (!job.held.empty())
            check_held(text, job.held, where);
    } catch (...) {
        std::error_code ignored;
        fs::create_directories(kept, ignored);
        for (const char* name : {"deck.sp", "deck.log", "deck.err"})
            fs::copy_file(folder / name, kept / name, fs::copy_options::overwrite_existing, ignored);
        throw;
    }
    if (outcome.output.complete())
        cache_.put(key, format_values(outcome.output));
    return outcome;
}

}
