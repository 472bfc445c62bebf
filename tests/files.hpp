// Work folders and whole-file reads and writes for the unit tests
#pragma once

#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>

namespace files {

inline std::string work_in(const std::string& folder, const std::string& name) {
    std::filesystem::create_directories(folder);
    return folder + "/" + name;
}

inline std::string read_text(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

inline void write_text(const std::string& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
}

}  // namespace files
