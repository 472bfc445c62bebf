// Flag parsing for the command-line tools
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace scrim::measure {

// Every flag takes one value (--flag value or --flag=value), except --help. A flag may
// repeat; get() returns the last value and all() every one in order.
class Options {
public:
    Options(int argc, char** argv, int first, const std::set<std::string>& known);

    bool help() const { return help_; }
    bool has(const std::string& name) const;
    std::string get(const std::string& name, const std::string& fallback) const;
    std::string require(const std::string& name) const;
    std::vector<std::string> all(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    double require_number(const std::string& name) const;
    long long integer(const std::string& name, long long fallback) const;

private:
    bool help_ = false;
    std::map<std::string, std::vector<std::string>> values_;
};

long long parse_integer(const std::string& text);

// --help prints the usage to stdout (status 0), and no argument at all prints it to stderr
// (status 2). Returns whether either happened.
bool answered_usage(const Options& options, int argc, const char* usage, int& status);

// Runs a tool's body. An exception becomes "name: message" on stderr and exit status 1.
int tool_main(const char* name, int (*run)(int, char**), int argc, char** argv);

}  // namespace scrim::measure
