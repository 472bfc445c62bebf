#include "measure/raw_file.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace scrim::measure {

namespace {

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text) {
    std::size_t begin = text.find_first_not_of(" \t\r\n");
    if (begin == std::string::npos) return "";
    std::size_t end = text.find_last_not_of(" \t\r\n");
    return text.substr(begin, end - begin + 1);
}

class Parser {
public:
    Parser(const std::string& path, std::string bytes) : path_(path), bytes_(std::move(bytes)) {}

    std::vector<RawPlot> plots() {
        std::vector<RawPlot> plots;
        skip_space();
        if (at_end()) fail("empty file");
        while (!at_end()) {
            plots.push_back(plot());
            skip_space();
        }
        return plots;
    }

private:
    std::string path_;
    std::string bytes_;
    std::size_t position_ = 0;
    std::size_t plot_index_ = 0;

    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error("raw file " + path_ + ": " + what);
    }

    bool at_end() const { return position_ >= bytes_.size(); }

    void skip_space() {
        while (!at_end() && std::isspace(static_cast<unsigned char>(bytes_[position_]))) ++position_;
    }

    bool next_line(std::string& line) {
        if (at_end()) return false;
        std::size_t end = bytes_.find('\n', position_);
        if (end == std::string::npos) end = bytes_.size();
        line = bytes_.substr(position_, end - position_);
        if (!line.empty() && line.back() == '\r') line.pop_back();
        position_ = std::min(end + 1, bytes_.size());
        return true;
    }

    static std::size_t count(const std::string& text, const std::string& field, Parser& self) {
        std::string value = trim(text);
        if (value.empty() || !std::all_of(value.begin(), value.end(), ::isdigit))
            self.fail("bad " + field + " '" + value + "'");
        return static_cast<std::size_t>(std::stoull(value));
    }

    RawPlot plot() {
        RawPlot plot;
        ++plot_index_;
        std::size_t variables = 0, points = 0;
        bool have_variables = false, have_points = false, have_flags = false, have_name = false;
        bool binary = false;
        std::string line;

        // Header
        while (true) {
            if (!next_line(line)) fail("header of plot " + std::to_string(plot_index_) + " ends before its data");
            if (trim(line).empty()) continue;
            std::size_t colon = line.find(':');
            if (colon == std::string::npos) fail("header line without a field name: '" + line + "'");
            std::string key = lower(trim(line.substr(0, colon)));
            std::string value = trim(line.substr(colon + 1));
            if (key == "title") plot.title = value;
            else if (key == "plotname") { plot.plotname = value; have_name = true; }
            else if (key == "flags") { plot.flags = lower(value); have_flags = true; }
            else if (key == "no. variables") { variables = count(value, "variable count", *this); have_variables = true; }
            else if (key == "no. points") { points = count(value, "point count", *this); have_points = true; }
            else if (key == "date" || key == "command" || key == "option" || key == "dimensions") {}
            else if (key == "variables") {
                if (!have_variables) fail("Variables before No. Variables");
                if (variables == 0) fail("no variables");
                if (!value.empty()) fail("unexpected text after Variables: '" + value + "'");
                read_variables(plot, variables);
            }
            else if (key == "values" || key == "binary") {
                binary = key == "binary";
                break;
            }
            else fail("unknown header field '" + trim(line.substr(0, colon)) + "'");
        }

        if (!have_name) fail("no Plotname");
        if (!have_flags) fail("no Flags");
        if (!have_points) fail("no No. Points");
        if (plot.names.size() != variables) fail("No. Variables is " + std::to_string(variables) + " but no Variables list");
        std::istringstream flag_words(plot.flags);
        std::string flag;
        bool real = false;
        while (flag_words >> flag) {
            if (flag == "complex") fail("complex data is not supported (plot '" + plot.plotname + "')");
            if (flag == "real") real = true;
        }
        if (!real) fail("Flags '" + plot.flags + "' are not real");

        // Data
        plot.values.assign(variables, std::vector<double>(points));
        if (binary) read_binary(plot, variables, points);
        else read_ascii(plot, variables, points);
        for (std::size_t v = 0; v < variables; ++v)
            for (std::size_t p = 0; p < points; ++p)
                if (!std::isfinite(plot.values[v][p]))
                    fail("value of " + plot.names[v] + " at point " + std::to_string(p) + " is not finite");
        return plot;
    }

    void read_variables(RawPlot& plot, std::size_t variables) {
        std::string line;
        for (std::size_t i = 0; i < variables; ++i) {
            if (!next_line(line)) fail("Variables list ends after " + std::to_string(i) + " of " + std::to_string(variables));
            std::istringstream words(line);
            std::string index, name, type;
            if (!(words >> index >> name >> type))
                fail("bad variable line '" + line + "'");
            if (index != std::to_string(i))
                fail("variable line '" + trim(line) + "' where variable " + std::to_string(i) +
                     " was expected (No. Variables " + std::to_string(variables) + ")");
            plot.names.push_back(name);
            plot.types.push_back(lower(type));
        }
    }

    void read_binary(RawPlot& plot, std::size_t variables, std::size_t points) {
        std::size_t need = variables * points * sizeof(double);
        std::size_t have = bytes_.size() - position_;
        if (have < need)
            fail("binary data ends after " + std::to_string(have / (variables * sizeof(double))) + " of " +
                 std::to_string(points) + " points (file truncated or No. Points wrong)");
        const char* data = bytes_.data() + position_;
        for (std::size_t p = 0; p < points; ++p)
            for (std::size_t v = 0; v < variables; ++v) {
                double value;
                std::memcpy(&value, data + (p * variables + v) * sizeof(double), sizeof(double));
                plot.values[v][p] = value;
            }
        position_ += need;
        expect_end_or_plot();
    }

    void read_ascii(RawPlot& plot, std::size_t variables, std::size_t points) {
        for (std::size_t p = 0; p < points; ++p) {
            std::string index = token();
            if (index.empty())
                fail("ASCII data ends after " + std::to_string(p) + " of " + std::to_string(points) +
                     " points (file truncated or No. Points wrong)");
            if (index != std::to_string(p))
                fail("ASCII point " + std::to_string(p) + " is numbered '" + index + "'");
            for (std::size_t v = 0; v < variables; ++v) {
                std::string text = token();
                if (text.empty())
                    fail("ASCII data ends inside point " + std::to_string(p) + " of " + std::to_string(points));
                char* end = nullptr;
                errno = 0;
                double value = std::strtod(text.c_str(), &end);
                if (end == text.c_str() || *end != '\0' || errno == ERANGE)
                    fail("bad number '" + text + "' at point " + std::to_string(p) + " of " + plot.names[v]);
                plot.values[v][p] = value;
            }
        }

        // A cut inside the last number still parses, but ngspice ends every line.
        if (at_end()) fail("ASCII data ends without a final newline (file truncated)");
        expect_end_or_plot();
    }

    std::string token() {
        skip_space();
        std::size_t begin = position_;
        while (!at_end() && !std::isspace(static_cast<unsigned char>(bytes_[position_]))) ++position_;
        return bytes_.substr(begin, position_ - begin);
    }

    // Another plot may follow; anything else means the counts do not match the data.
    void expect_end_or_plot() {
        skip_space();
        if (at_end()) return;
        if (lower(bytes_.substr(position_, 6)) != "title:")
            fail("data continues past No. Points (" + std::to_string(bytes_.size() - position_) +
                 " bytes left over)");
    }
};

}  // namespace

std::string normalise_vector_name(const std::string& name) {
    std::string text = lower(trim(name));
    text.erase(std::remove_if(text.begin(), text.end(), ::isspace), text.end());
    if (text.size() > 3 && text.back() == ')' && text[1] == '(') {
        if (text[0] == 'v') return text.substr(2, text.size() - 3);
        if (text[0] == 'i') return text.substr(2, text.size() - 3) + "#branch";
    }
    return text;
}

bool RawPlot::has(const std::string& name) const {
    std::string key = normalise_vector_name(name);
    for (const auto& one : names)
        if (normalise_vector_name(one) == key) return true;
    return false;
}

const std::vector<double>& RawPlot::vector(const std::string& name) const {
    std::string key = normalise_vector_name(name);
    for (std::size_t i = 0; i < names.size(); ++i)
        if (normalise_vector_name(names[i]) == key) return values[i];

    std::string known;
    for (std::size_t i = 0; i < names.size() && i < 12; ++i) known += (i ? ", " : "") + names[i];
    if (names.size() > 12) known += ", ...";
    throw std::runtime_error("no vector '" + name + "' in plot '" + plotname + "' (it has " + known + ")");
}

const std::vector<double>& RawPlot::time() const {
    if (names.empty() || lower(names.front()) != "time")
        throw std::runtime_error("plot '" + plotname + "' has no time scale");
    return values.front();
}

std::vector<RawPlot> read_raw_plots(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot open raw file " + path);
    std::ostringstream bytes;
    bytes << in.rdbuf();
    return Parser(path, bytes.str()).plots();
}

RawPlot read_raw_transient(const std::string& path) {
    std::vector<RawPlot> plots = read_raw_plots(path);
    const RawPlot* found = nullptr;
    for (const auto& plot : plots)
        if (lower(plot.plotname).find("transient") != std::string::npos) {
            if (found) throw std::runtime_error("raw file " + path + " holds more than one transient plot");
            found = &plot;
        }
    if (!found) throw std::runtime_error("raw file " + path + " holds no transient plot");

    const std::vector<double>& time = found->time();
    if (time.size() < 2) throw std::runtime_error("raw file " + path + ": transient plot has fewer than 2 points");
    for (std::size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1])
            throw std::runtime_error("raw file " + path + ": time goes backwards at point " + std::to_string(i));
    return *found;
}

Waveform waveform_of(const RawPlot& plot, const std::string& name) {
    return Waveform(plot.time(), plot.vector(name));
}

}  // namespace scrim::measure
