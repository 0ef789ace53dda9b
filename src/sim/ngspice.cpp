// ngspice batch runs
#include "sim/ngspice.h"

#include "core/error.h"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <charconv>
#include <chrono>
#include <climits>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <mutex>
#include <sstream>
#include <thread>

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

namespace tavel::sim {

namespace fs = std::filesystem;

namespace {

[[noreturn]] void fail(const Run& run, const std::string& message) {
    throw Error("ngspice run " + run.name + ": " + message);
}

std::string lower(std::string text) {
    for (char& letter : text) letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

std::string trim(const std::string& text) {
    size_t begin = 0;
    size_t end = text.size();
    while (begin < end && std::isspace(static_cast<unsigned char>(text[begin]))) ++begin;
    while (end > begin && std::isspace(static_cast<unsigned char>(text[end - 1]))) --end;
    return text.substr(begin, end - begin);
}

bool starts_with(const std::string& text, const std::string& prefix) {
    return text.compare(0, prefix.size(), prefix) == 0;
}

std::vector<std::string> split(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> tokens;
    std::string token;
    while (in >> token) tokens.push_back(token);
    return tokens;
}

// Check the run name, which becomes a file name and an ngspice argument
void check_name(const Run& run) {
    bool good = !run.name.empty() && run.name[0] != '-' && run.name[0] != '.';
    for (char letter : run.name)
        if (!std::isalnum(static_cast<unsigned char>(letter)) && letter != '_' && letter != '-' && letter != '.')
            good = false;
    if (!good) throw Error("ngspice run \"" + run.name + "\": name must be letters, digits, '_', '-' and '.'");
}

// Find ngspice on PATH as an absolute file name
std::string find_ngspice(const Run& run) {
    const char* path = std::getenv("PATH");
    if (path != nullptr) {
        std::istringstream in(path);
        std::string folder;
        while (std::getline(in, folder, ':')) {
            fs::path candidate = fs::path(folder.empty() ? "." : folder) / "ngspice";
            std::error_code code;
            if (fs::is_regular_file(candidate, code) && access(candidate.c_str(), X_OK) == 0)
                return fs::absolute(candidate, code).string();
        }
    }
    fail(run, "ngspice not found on PATH");
}

// Read the file argument of an .include or .lib line, quoted or bare
std::string take_path(const std::string& text, std::string& rest) {
    std::string body = trim(text);
    if (body.empty()) {
        rest.clear();
        return {};
    }
    if (body[0] == '"' || body[0] == '\'') {
        size_t close = body.find(body[0], 1);
        if (close == std::string::npos) close = body.size();
        rest = close < body.size() ? trim(body.substr(close + 1)) : "";
        return body.substr(1, close - 1);
    }
    size_t end = 0;
    while (end < body.size() && !std::isspace(static_cast<unsigned char>(body[end]))) ++end;
    rest = trim(body.substr(end));
    return body.substr(0, end);
}

// Require every file the deck pulls in to exist before ngspice starts
void check_includes(const Run& run, const fs::path& folder) {
    std::istringstream in(run.deck);
    std::string raw;
    while (std::getline(in, raw)) {
        std::string line = trim(raw);
        if (line.empty() || line[0] != '.') continue;
        size_t end = 0;
        while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end]))) ++end;
        std::string keyword = lower(line.substr(0, end));

        // ngspice takes any prefix of .include down to .inc
        bool include = keyword.size() >= 4 && starts_with(".include", keyword);
        bool library = keyword == ".lib";
        if (!include && !library) continue;

        std::string rest;
        std::string file = take_path(line.substr(end), rest);

        // A .lib line with a single word opens a section, not a file
        if (library && rest.empty()) continue;
        if (file.empty()) fail(run, keyword + " line without a file");

        fs::path resolved = fs::path(file).is_absolute() ? fs::path(file) : folder / file;
        std::error_code code;
        if (!fs::exists(resolved, code))
            fail(run, std::string(include ? "missing netlist " : "missing library ") + file + " (" + keyword + " line)");
    }
}

// Clear the run folder and write the deck into it
fs::path prepare_folder(const Run& run, const std::string& folder) {
    if (folder.empty()) fail(run, "no run folder given");
    std::error_code code;
    fs::path path = fs::absolute(folder, code);
    if (code || path == path.root_path()) fail(run, "refusing run folder " + folder);

    fs::remove_all(path, code);
    if (code) fail(run, "cannot clear " + path.string() + ": " + code.message());
    fs::create_directories(path, code);
    if (code) fail(run, "cannot create " + path.string() + ": " + code.message());

    fs::path deck = path / (run.name + ".sp");
    std::ofstream out(deck);
    out << run.deck;
    if (!run.deck.empty() && run.deck.back() != '\n') out << '\n';
    out.close();
    if (!out) fail(run, "cannot write " + deck.string());
    return path;
}

struct Exit {
    int status = 0;
    long peak_kb = 0;
    double cpu_seconds = 0;
};

// Start ngspice in the folder and wait for it. Standard output goes to `log`
// and standard error to `errors`: ngspice writes its output in 4096-byte
// blocks and its model warnings at once, so in one file a warning could
// land inside a printed measure and cut its number short.
Exit spawn_ngspice(const Run& run, const std::string& program, const fs::path& folder, const fs::path& log,
                   const fs::path& errors) {
    // Build every argument before fork because the child may only make
    // async-signal-safe calls while other worker threads hold locks.
    std::string deck_file = run.name + ".sp";
    std::vector<char*> arguments = {const_cast<char*>("ngspice"), const_cast<char*>("-b"), deck_file.data(),
                                    nullptr};
    std::vector<std::string> settings;
    for (char** entry = environ; *entry != nullptr; ++entry)
        if (!starts_with(*entry, "OMP_NUM_THREADS=")) settings.emplace_back(*entry);
    settings.emplace_back("OMP_NUM_THREADS=1");
    std::vector<char*> environment;
    for (std::string& setting : settings) environment.push_back(setting.data());
    environment.push_back(nullptr);
    std::string directory = folder.string();

    // Open the log and stdin here, close-on-exec, so other workers' children never inherit them
    int log_fd = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    if (log_fd < 0) fail(run, "cannot create " + log.string() + ": " + std::strerror(errno));
    int error_fd = open(errors.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    if (error_fd < 0) {
        int open_error = errno;
        close(log_fd);
        fail(run, "cannot create " + errors.string() + ": " + std::strerror(open_error));
    }
    int null_fd = open("/dev/null", O_RDONLY | O_CLOEXEC);
    if (null_fd < 0) {
        int open_error = errno;
        close(log_fd);
        close(error_fd);
        fail(run, std::string("cannot open /dev/null: ") + std::strerror(open_error));
    }

    pid_t pid = fork();
    if (pid == 0) {
        if (dup2(null_fd, 0) >= 0 && dup2(log_fd, 1) >= 0 && dup2(error_fd, 2) >= 0 &&
            chdir(directory.c_str()) == 0)
            execve(program.c_str(), arguments.data(), environment.data());
        const char message[] = "tavel: cannot start ngspice\n";
        ssize_t ignored = write(error_fd, message, sizeof message - 1);
        (void)ignored;
        _exit(127);
    }
    int fork_error = errno;
    close(log_fd);
    close(error_fd);
    close(null_fd);
    if (pid < 0) fail(run, std::string("cannot fork: ") + std::strerror(fork_error));

    // Note that ru_maxrss never falls below the resident set of this process
    // at fork, because Linux charges the replaced image to the child at exec.
    int status = 0;
    rusage usage{};
    while (wait4(pid, &status, 0, &usage) < 0)
        if (errno != EINTR) fail(run, std::string("wait4 failed: ") + std::strerror(errno));
    double cpu = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec / 1e6 + usage.ru_stime.tv_sec +
                 usage.ru_stime.tv_usec / 1e6;
    return {status, usage.ru_maxrss, cpu};
}

bool is_error_line(const std::string& line) {
    std::string body = trim(line);
    return starts_with(body, "Error") || starts_with(body, "ERROR") || line.find("error:") != std::string::npos ||
           line.find("could not find a valid modelname") != std::string::npos;
}

// Return the measure a failure line names, or an empty string
std::string failed_measure(const std::string& line) {
    std::vector<std::string> tokens = split(line);
    if (tokens.size() >= 3 && tokens[0] == "Error:" && tokens[1] == "measure") return lower(tokens[2]);
    if (tokens.size() >= 3 && line.find("failed!") != std::string::npos) {
        std::string command = lower(tokens[0]);
        if (command == "meas" || command == ".meas" || command == "measure" || command == ".measure")
            return lower(tokens[2]);
    }
    return {};
}

struct Printed {
    std::string text;
    double value = 0;
    bool number = false;
};

// Read the number after '=' on a line whose first word is a measure name
bool read_measure(const std::string& line, std::string& name, Printed& printed) {
    size_t begin = 0;
    while (begin < line.size() && std::isspace(static_cast<unsigned char>(line[begin]))) ++begin;
    size_t end = begin;
    while (end < line.size() && line[end] != '=' && !std::isspace(static_cast<unsigned char>(line[end]))) ++end;
    if (end == begin) return false;
    name = lower(line.substr(begin, end - begin));

    size_t equals = end;
    while (equals < line.size() && std::isspace(static_cast<unsigned char>(line[equals]))) ++equals;
    if (equals >= line.size() || line[equals] != '=') return false;

    size_t start = equals + 1;
    while (start < line.size() && std::isspace(static_cast<unsigned char>(line[start]))) ++start;
    if (start < line.size() && line[start] == '+') ++start;
    size_t stop = start;
    while (stop < line.size() && !std::isspace(static_cast<unsigned char>(line[stop]))) ++stop;
    printed.text = line.substr(start, stop - start);
    const char* first = line.data() + start;
    // The whole word must be the number, so that a cut or joined word fails
    std::from_chars_result parsed = std::from_chars(first, line.data() + stop, printed.value);
    printed.number = parsed.ec == std::errc() && parsed.ptr != first && parsed.ptr == line.data() + stop;
    return true;
}

// Scan both outputs for errors and failed measures, and collect the
// expected measures from standard output alone
Result read_log(const Run& run, const fs::path& log, const fs::path& errors, const Exit& exit) {
    std::map<std::string, std::string> expected;
    for (const std::string& measure : run.measures) expected[lower(measure)] = measure;

    std::string where = ", log in " + log.string() + " and " + errors.string();
    std::map<std::string, Printed> printed;
    std::string first_error;
    std::string first_failed;
    std::string conflict;
    for (const fs::path& file : {errors, log}) {
        std::ifstream in(file);
        if (!in) fail(run, "cannot read " + file.string());
        bool output = file == log;
        std::string raw;
        while (std::getline(in, raw)) {
            std::string failed = failed_measure(raw);
            if (!failed.empty() && expected.count(failed) && first_failed.empty()) first_failed = failed;
            if (is_error_line(raw)) {
                if (first_error.empty()) first_error = trim(raw);
                continue;
            }
            if (!output) continue;

            std::string name;
            Printed value;
            if (!read_measure(raw, name, value) || !expected.count(name)) continue;
            auto [previous, added] = printed.emplace(name, value);
            if (added) continue;
            bool same = previous->second.text == value.text ||
                        (previous->second.number && value.number && previous->second.value == value.value);
            if (!same && conflict.empty())
                conflict = "measure " + expected[name] + " printed twice (" + previous->second.text + " and " +
                           value.text + ")" + where;
        }
    }

    // Report the exit before the output it explains
    std::string first = first_error.empty() ? "" : " after \"" + first_error + "\"";
    if (WIFSIGNALED(exit.status))
        fail(run, "ngspice killed by signal " + std::to_string(WTERMSIG(exit.status)) + first + where);
    if (!WIFEXITED(exit.status) || WEXITSTATUS(exit.status) != 0)
        fail(run, "ngspice exit status " + std::to_string(WEXITSTATUS(exit.status)) + first + where);
    if (!first_failed.empty()) fail(run, "measure " + expected[first_failed] + " failed" + where);
    if (!first_error.empty()) fail(run, "ngspice reported \"" + first_error + "\"" + where);
    if (!conflict.empty()) fail(run, conflict);

    Result result;
    result.peak_kb = exit.peak_kb;
    result.cpu_seconds = exit.cpu_seconds;
    for (const auto& [key, measure] : expected) {
        auto found = printed.find(key);
        if (found == printed.end()) fail(run, "measure " + measure + " missing" + where);
        if (!found->second.number) fail(run, "measure " + measure + " printed as " + found->second.text + where);
        if (!std::isfinite(found->second.value))
            fail(run, "measure " + measure + " is not finite (" + found->second.text + ")" + where);
        result.values[measure] = found->second.value;
    }
    return result;
}

}  // namespace

Result run_deck(const Run& run, const std::string& folder) {
    check_name(run);
    std::string program = find_ngspice(run);
    fs::path path = prepare_folder(run, folder);
    check_includes(run, path);

    // Time the whole child, from fork to reap
    fs::path log = path / (run.name + ".log");
    fs::path errors = path / (run.name + ".err");
    auto start = std::chrono::steady_clock::now();
    Exit exit = spawn_ngspice(run, program, path, log, errors);
    std::chrono::duration<double> elapsed = std::chrono::steady_clock::now() - start;

    Result result = read_log(run, log, errors, exit);
    result.seconds = elapsed.count();
    return result;
}

std::vector<Result> run_all(const std::vector<Run>& runs, const std::string& root, int workers,
                            std::ostream* progress) {
    if (workers < 1) throw Error("ngspice: " + std::to_string(workers) + " workers requested, need at least 1");
    std::vector<Result> results(runs.size());
    if (runs.empty()) return results;
    size_t thread_count = std::min(static_cast<size_t>(workers), runs.size());

    std::atomic<size_t> next{0};
    std::mutex lock;
    size_t finished = 0;
    size_t failed_index = SIZE_MAX;
    std::exception_ptr failure;

    auto report = [&](const std::string& line) {
        std::lock_guard<std::mutex> guard(lock);
        ++finished;
        if (progress != nullptr)
            *progress << line << " (" << finished << " of " << runs.size() << ")" << std::endl;
    };

    auto work = [&](size_t worker) {
        std::string folder = (fs::path(root) / ("worker_" + std::to_string(worker))).string();
        for (;;) {
            size_t index = next.fetch_add(1);
            if (index >= runs.size()) return;

            // Stop after a failure, because only an earlier run can still fail first
            {
                std::lock_guard<std::mutex> guard(lock);
                if (index > failed_index) return;
            }

            const Run& run = runs[index];
            try {
                results[index] = run_deck(run, folder);
                std::ostringstream line;
                line << "sim: " << run.name << " done in " << std::fixed << std::setprecision(1)
                     << results[index].seconds << " s";
                report(line.str());
            } catch (...) {
                {
                    std::lock_guard<std::mutex> guard(lock);
                    if (index < failed_index) {
                        failed_index = index;
                        failure = std::current_exception();
                    }
                }
                report("sim: " + run.name + " failed");
            }
        }
    };

    std::vector<std::thread> threads;
    for (size_t worker = 0; worker < thread_count; ++worker) threads.emplace_back(work, worker);
    for (std::thread& thread : threads) thread.join();

    if (failure) std::rethrow_exception(failure);
    return results;
}

int job_count(int cores, long peak_kb, long available_kb) {
    if (cores < 1) throw Error("job count: " + std::to_string(cores) + " cores, need at least 1");
    if (peak_kb <= 0) throw Error("job count: peak of " + std::to_string(peak_kb) + " kB is not positive");
    if (available_kb <= 0)
        throw Error("job count: available memory of " + std::to_string(available_kb) + " kB is not positive");
    long fit = available_kb / peak_kb;
    return static_cast<int>(std::max(1L, std::min(static_cast<long>(cores), fit)));
}

long available_memory_kb() {
    std::ifstream in("/proc/meminfo");
    if (!in) throw Error("cannot read /proc/meminfo");
    std::string line;
    while (std::getline(in, line)) {
        if (!starts_with(line, "MemAvailable:")) continue;
        std::vector<std::string> tokens = split(line.substr(13));
        if (tokens.size() != 2 || tokens[1] != "kB") throw Error("/proc/meminfo: garbled line \"" + line + "\"");
        const std::string& number = tokens[0];
        long value = 0;
        std::from_chars_result parsed = std::from_chars(number.data(), number.data() + number.size(), value);
        if (parsed.ec != std::errc() || parsed.ptr != number.data() + number.size() || value <= 0)
            throw Error("/proc/meminfo: garbled line \"" + line + "\"");
        return value;
    }
    throw Error("/proc/meminfo has no MemAvailable line");
}

}  // namespace tavel::sim
