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

}  // namespace scrim::measure
