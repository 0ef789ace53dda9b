// ngspice batch runs
#pragma once

#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace tavel::sim {

struct Run {
    std::string name;                   // names the run folder's deck and log
    std::string deck;                   // whole deck, title line first
    std::vector<std::string> measures;  // every name the deck must print as "name = number"
};

struct Result {
    std::map<std::string, double> values;  // exactly the expected measures
    double seconds = 0;      // wall time from fork to reap
    double cpu_seconds = 0;  // user and system time of the ngspice process
    long peak_kb = 0;  // largest resident set of the ngspice process, never below the caller's own at fork
};

// Run one deck in `folder` with `ngspice -b`, one thread (OMP_NUM_THREADS=1),
// standard output in NAME.log and standard error in NAME.err, and read every
// expected measure from NAME.log. Throws Error naming the run on a missing
// ngspice, a missing file named by an .include or .lib line, a nonzero exit,
// an error line in either file, and a measure that is missing, failed, not
// a number from end to end, or not finite.
Result run_deck(const Run& run, const std::string& folder);

// Run the decks on `workers` threads, each in its own folder root/worker_K,
// and return the results in the order of `runs`. The first failure is thrown
// once every worker has stopped. `progress`, when set, gets a line per run.
std::vector<Result> run_all(const std::vector<Run>& runs, const std::string& root, int workers,
                            std::ostream* progress = nullptr);

// Workers for runs of `peak_kb` each: the core count, capped so that their
// peaks fit in `available_kb`, and at least 1
int job_count(int cores, long peak_kb, long available_kb);

// MemAvailable from /proc/meminfo in kB; throws Error when it cannot be read
long available_memory_kb();

}  // namespace tavel::sim
