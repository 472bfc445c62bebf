// Work folders, tool runs and ngspice runs for the measure tests
#pragma once

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

#include "tests/files.hpp"

namespace fixture {

using files::read_text;
using files::write_text;

inline std::string work(const std::string& name) { return files::work_in(MEASURE_WORK, name); }

// Runs a shell command in the work folder; stdout and stderr go to files
inline int run(const std::string& command, const std::string& out = "run.out", const std::string& err = "run.err") {
    std::string line = "cd '" + std::string(MEASURE_WORK) + "' && " + command + " > '" + work(out) + "' 2> '" +
                       work(err) + "'";
    int status = std::system(line.c_str());
    return status == -1 ? -1 : WEXITSTATUS(status);
}

// Copies a deck from the cases folder and simulates it in the work folder. ngspice can
// stop with exit code 0, so the log is searched too.
inline void simulate(const std::string& deck) {
    std::filesystem::copy_file(std::string(MEASURE_CASES) + "/" + deck, work(deck),
                               std::filesystem::copy_options::overwrite_existing);
    int status = run("ngspice -b '" + deck + "'", deck + ".log", deck + ".err");
    std::string log = read_text(work(deck + ".log")) + read_text(work(deck + ".err"));
    if (status != 0 || log.find("rror") != std::string::npos)
        throw std::runtime_error("ngspice failed on " + deck + " (status " + std::to_string(status) + "):\n" + log);
}

// A tool's exit status, its output and the name = number figures it printed
struct ToolResult {
    int status;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;
};

inline ToolResult run_tool(const std::string& command, const std::string& stem) {
    ToolResult result;
    result.status = run(command, stem + ".out", stem + ".err");
    result.out = read_text(work(stem + ".out"));
    result.err = read_text(work(stem + ".err"));
    std::istringstream lines(result.out);
    std::string name, equals;
    double value;
    while (lines >> name >> equals >> value) result.figures[name] = value;
    return result;
}

}  // namespace fixture
