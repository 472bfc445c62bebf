#include "measure/options.hpp"

#include <cstdio>
#include <stdexcept>

#include "measure/number.hpp"

namespace scrim::measure {

Options::Options(int argc, char** argv, int first, const std::set<std::string>& known) {
    for (int i = first; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg == "--help" || arg == "-h") {
            help_ = true;
            continue;
        }
        if (arg.rfind("--", 0) != 0) throw std::invalid_argument("unexpected argument '" + arg + "'");

        std::string name = arg.substr(2);
        std::string value;
        auto equals = name.find('=');
        if (equals != std::string::npos) {
            value = name.substr(equals + 1);
            name = name.substr(0, equals);
        } else {
            if (i + 1 >= argc) throw std::invalid_argument("flag --" + name + " needs a value");
            value = argv[++i];
        }
        if (!known.count(name)) throw std::invalid_argument("unknown flag --" + name);
        values_[name].push_back(value);
    }
}

bool Options::has(const std::string& name) const { return values_.count(name) != 0; }

std::string Options::get(const std::string& name, const std::string& fallback) const {
    auto found = values_.find(name);
    return found == values_.end() ? fallback : found->second.back();
}

std::string Options::require(const std::string& name) const {
    auto found = values_.find(name);
    if (found == values_.end()) throw std::invalid_argument("missing flag --" + name);
    return found->second.back();
}

std::vector<std::string> Options::all(const std::string& name) const {
    auto found = values_.find(name);
    return found == values_.end() ? std::vector<std::string>{} : found->second;
}

double Options::number(const std::string& name, double fallback) const {
    return has(name) ? parse_number(get(name, "")) : fallback;
}

double Options::require_number(const std::string& name) const { return parse_number(require(name)); }

long long Options::integer(const std::string& name, long long fallback) const {
    return has(name) ? parse_integer(get(name, "")) : fallback;
}

long long parse_integer(const std::string& text) {
    std::size_t used = 0;
    long long value = 0;
    try {
        value = std::stoll(text, &used, 0);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size()) throw std::invalid_argument("not an integer: '" + text + "'");
    return value;
}

bool answered_usage(const Options& options, int argc, const char* usage, int& status) {
    if (options.help()) {
        std::fputs(usage, stdout);
        status = 0;
        return true;
    }
    if (argc < 2) {
        std::fputs(usage, stderr);
        status = 2;
        return true;
    }
    return false;
}

int tool_main(const char* name, int (*run)(int, char**), int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s: %s\n", name, error.what());
        return 1;
    }
}

}  // namespace scrim::measure
