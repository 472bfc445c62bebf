// Hand-written parameters and work folders for the model tests
#pragma once

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>

#include "tests/files.hpp"

#include "model/parameters.hpp"

namespace common {

using files::read_text;
using files::write_text;

inline std::string work(const std::string& name) { return files::work_in(MODEL_WORK, name); }

inline std::string hand_path() { return std::string(MODEL_CASES) + "/hand.txt"; }

inline scrim::model::Parameters hand() { return scrim::model::read_parameters(hand_path()); }

// 50 ohm at both pads, so that an ideal channel is matched at both ends
inline void matched_pads(scrim::model::Parameters& p) {
    for (auto& z : p.frontend_input) z = 50.0;
    for (auto& z : p.clock_input) z = 50.0;
}

// Runs a shell command in the work folder, its output to files; returns the exit status
inline int run(const std::string& command, const std::string& stem) {
    std::string line = "cd '" + std::string(MODEL_WORK) + "' && " + command + " > '" + work(stem + ".out") + "' 2> '" +
                       work(stem + ".err") + "'";
    int status = std::system(line.c_str());
    return status == -1 ? -1 : WEXITSTATUS(status);
}

}  // namespace common
