#pragma once

#include "spice/cache.hpp"
#include "spice/output.hpp"

#include <condition_variable>
#include <deque>
#include <filesystem>
#include <functional>
#include <memory>
#include <mutex>
#include <string>
#include <thread>
#include <vector>

namespace icorra {

namespace fs = std::filesystem;

struct Job {
    std::string name;
    std::string deck;
    std::vector<std::string> names;
    int points = 1;
    int transients = 0;
    // what each point's alter commands must leave in the circuit, none for a deck without them
    std::vector<Held> held = {};
};

struct Outcome {
    Output output;
    bool cached = false;
    double cpu_seconds = 0;
    long max_rss_kb = 0;
    int transients = 0;
};

struct Usage {
    int processes = 0;
    int cached = 0;
    int transients = 0;
    double cpu_seconds = 0;
    long max_rss_kb = 0;
    void add(const Outcome& outcome);
};

std::string ngspice_version_line();

// The cores that this process may run on.
int available_cores();

class Pool {
public:
    Pool(fs::path run_folder, fs::path cache_folder, int workers);
    ~Pool();
    Pool(const Pool&) = delete;
    Pool& operator=(const Pool&) = delete;

    // Blocks until every job of the batch has finished; throws the first failure.
    std::vector<Outcome> run(const std::vector<Job>& jobs);
    int workers() const { return static_cast<int>(threads_.size()); }
    fs::path keep(const Job& job) const;
    // Each deck that the pool takes, cached or not, is also written to the folder as JOB.sp, beside
    // the workers' .spiceinit.
    void keep_decks(const fs::path& folder);

private:
    struct Task;
    void work(int worker);
    Outcome execute(const Job& job, const fs::path& folder);

    fs::path run_folder_, kept_decks_;
    int lock_file_ = -1;
    Cache cache_;
    std::vector<std::thread> threads_;
    std::deque<std::shared_ptr<Task>> queue_;
    std::mutex lock_;
    std::condition_variable wake_;
    bool stopping_ = false;
};

}
