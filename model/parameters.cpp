#include "model/parameters.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>

namespace scrim::model {

namespace {

const std::set<int> required_trims = {-63, -32, -16, -8, -4, -2, -1, 0, 1, 2, 4, 8, 16, 32, 63};

struct Point {
    double frequency;
    Complex value;
};

class Reader {
public:
    explicit Reader(std::string name) : name_(std::move(name)) {}

    [[noreturn]] void fail(const std::string& message) const {
        throw std::runtime_error(name_ + ":" + std::to_string(line_) + ": " + message);
    }

    [[noreturn]] void fail_file(const std::string& message) const {
        throw std::runtime_error(name_ + ": " + message);
    }

    void set_line(int line) { line_ = line; }
    int line() const { return line_; }

    double number(const std::string& text) const {
        const char* begin = text.c_str();
        char* end = nullptr;
        double value = std::strtod(begin, &end);
        if (end == begin || *end != '\0') fail("'" + text + "' is not a number");
        if (!std::isfinite(value)) fail("'" + text + "' is not a finite number");
        return value;
    }

    int integer(const std::string& text) const {
        const char* begin = text.c_str();
        char* end = nullptr;
        long value = std::strtol(begin, &end, 10);
        if (end == begin || *end != '\0') fail("'" + text + "' is not an integer code");
        return static_cast<int>(value);
    }

    // Single records, each once
    void once(const std::string& record) {
        auto [place, fresh] = seen_.emplace(record, line_);
        if (!fresh) fail("second " + record + " record (first at line " + std::to_string(place->second) + ")");
    }

    bool has(const std::string& record) const { return seen_.count(record) != 0; }

    // Table entries, each code once
    void once(const std::string& record, int code) {
        auto [place, fresh] = codes_[record].emplace(code, line_);
        if (!fresh)
            fail("second " + record + " for code " + std::to_string(code) + " (first at line " +
                 std::to_string(place->second) + ")");
    }

    int first_line(const std::string& record) const {
        auto found = seen_.find(record);
        return found == seen_.end() ? 0 : found->second;
    }

    const std::string& name() const { return name_; }

private:
    std::string name_;
    int line_ = 0;
    std::map<std::string, int> seen_;
    std::map<std::string, std::map<int, int>> codes_;
};

std::vector<std::string> fields_of(const std::string& raw) {
    std::string text = raw.substr(0, raw.find('#'));
    std::istringstream in(text);
    std::vector<std::string> fields;
    std::string field;
    while (in >> field) fields.push_back(field);
    return fields;
}

void expect_fields(const Reader& reader, const std::vector<std::string>& fields, std::size_t count) {
    if (fields.size() != count)
        reader.fail(fields[0] + " takes " + std::to_string(count - 1) + " field" + (count == 2 ? "" : "s") +
                    ", found " + std::to_string(fields.size() - 1));
}

int code_in(const Reader& reader, const std::string& text, int low, int high, const std::string& record) {
    int code = reader.integer(text);
    if (code < low || code > high)
        reader.fail(record + " code " + std::to_string(code) + " outside " + std::to_string(low) + ".." +
                    std::to_string(high));
    return code;
}

struct FrequencyTable {
    std::vector<Point> points;
    std::vector<int> lines;
};

void add_point(const Reader& reader, FrequencyTable& table, const std::vector<std::string>& fields,
               std::size_t first, const std::string& what) {
    Point point{reader.number(fields[first]), {reader.number(fields[first + 1]), reader.number(fields[first + 2])}};
    if (!(point.frequency > 0)) reader.fail(what + " frequency must be positive");
    if (!table.points.empty() && !(point.frequency > table.points.back().frequency))
        reader.fail(what + " frequencies must rise, " + fields[first] + " follows " +
                    std::to_string(table.points.back().frequency));
    table.points.push_back(point);
    table.lines.push_back(reader.line());
}

}  // namespace

double Parameters::trim_threshold(int code) const {
    if (code < -trim_limit || code > trim_limit)
        throw std::invalid_argument("trim code " + std::to_string(code) + " outside -63..63");
    auto above = slicer_trim.lower_bound(code);
    if (above == slicer_trim.end()) throw std::logic_error("trim table does not reach code 63");
    if (above->first == code) return above->second;
    if (above == slicer_trim.begin()) throw std::logic_error("trim table does not reach code -63");
    auto below = std::prev(above);
    double share = static_cast<double>(code - below->first) / (above->first - below->first);
    return below->second + share * (above->second - below->second);
}

Parameters read_parameters(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open parameter file " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return parse_parameters(text.str(), path);
}

Parameters parse_parameters(const std::string& text, const std::string& name) {
    Reader reader(name);
    Parameters parameters;
    std::array<std::optional<double>, boost_codes> offsets;
    std::array<FrequencyTable, boost_codes> responses;
    FrequencyTable frontend_input, clock_response, clock_input;
    std::map<int, double> trims;
    std::array<std::optional<double>, delay_codes> delay_even, delay_odd;

    std::istringstream in(text);
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        reader.set_line(++number);
        std::vector<std::string> fields = fields_of(raw);
        if (fields.empty()) continue;
        const std::string& record = fields[0];
        auto single = [&](double& value) {
            expect_fields(reader, fields, 2);
            reader.once(record);
            value = reader.number(fields[1]);
        };

        if (record == "corner") {
            expect_fields(reader, fields, 2);
            reader.once(record);
            parameters.corner = fields[1];
        } else if (record == "vdd") {
            single(parameters.vdd);
        } else if (record == "ui") {
            single(parameters.ui);
            if (!(parameters.ui > 0)) reader.fail("ui must be positive");
        } else if (record == "tx_level_zero") {
            single(parameters.tx_level_zero);
        } else if (record == "tx_level_one") {
            single(parameters.tx_level_one);
        } else if (record == "slicer_offset") {
            single(parameters.slicer_offset);
        } else if (record == "slicer_sensitivity") {
            single(parameters.slicer_sensitivity);
            if (parameters.slicer_sensitivity < 0) reader.fail("slicer_sensitivity must not be negative");
        } else if (record == "clock_insertion") {
            single(parameters.clock_insertion);
        } else if (record == "tx_pulse") {
            if (fields.size() < 4) reader.fail("tx_pulse needs START, STEP and samples");
            reader.once(record);
            parameters.tx_start = reader.number(fields[1]);
            parameters.tx_step = reader.number(fields[2]);
            if (!(parameters.tx_step > 0 && parameters.tx_step <= 1.0001e-12))
                reader.fail("tx_pulse STEP must be positive and at most 1 ps");
            for (std::size_t k = 3; k < fields.size(); ++k) parameters.tx_pulse.push_back(reader.number(fields[k]));
            double span = parameters.tx_step * static_cast<double>(parameters.tx_pulse.size() - 1);
            if (span < 1.5e-9 * (1 - 1e-6))
                reader.fail("tx_pulse spans " + std::to_string(span * 1e9) + " ns, at least 1.5 ns needed");
        } else if (record == "frontend_offset") {
            expect_fields(reader, fields, 3);
            int code = code_in(reader, fields[1], 0, boost_codes - 1, record);
            reader.once(record, code);
            offsets[code] = reader.number(fields[2]);
        } else if (record == "frontend_response") {
            expect_fields(reader, fields, 5);
            int code = code_in(reader, fields[1], 0, boost_codes - 1, record);
            add_point(reader, responses[code], fields, 2, "frontend_response code " + fields[1]);
        } else if (record == "frontend_input" || record == "clock_response" || record == "clock_input") {
            expect_fields(reader, fields, 4);
            FrequencyTable& table = record == "frontend_input"   ? frontend_input
                                    : record == "clock_response" ? clock_response
                                                                 : clock_input;
            add_point(reader, table, fields, 1, record);
        } else if (record == "slicer_trim") {
            expect_fields(reader, fields, 3);
            int code = code_in(reader, fields[1], -trim_limit, trim_limit, record);
            reader.once(record, code);
            trims[code] = reader.number(fields[2]);
        } else if (record == "delay_even" || record == "delay_odd") {
            expect_fields(reader, fields, 3);
            int code = code_in(reader, fields[1], 0, delay_codes - 1, record);
            reader.once(record, code);
            (record == "delay_even" ? delay_even : delay_odd)[code] = reader.number(fields[2]);
        } else if (record == "energy") {
            expect_fields(reader, fields, 3);
            parameters.energy.emplace_back(fields[1], reader.number(fields[2]));
        } else {
            reader.fail("unknown record '" + record + "'");
        }
    }

    // Single records
    for (const char* record : {"corner", "vdd", "ui", "tx_pulse", "tx_level_zero", "tx_level_one", "slicer_offset",
                               "slicer_sensitivity", "clock_insertion"})
        if (!reader.has(record)) reader.fail_file("no " + std::string(record) + " record");

    // Tables
    for (int code = 0; code < boost_codes; ++code) {
        if (!offsets[code]) reader.fail_file("frontend_offset has no code " + std::to_string(code));
        parameters.frontend_offset[code] = *offsets[code];
        if (responses[code].points.empty()) reader.fail_file("frontend_response has no code " + std::to_string(code));
    }
    for (int code = 0; code < delay_codes; ++code) {
        if (!delay_even[code]) reader.fail_file("delay_even has no code " + std::to_string(code));
        if (!delay_odd[code]) reader.fail_file("delay_odd has no code " + std::to_string(code));
        parameters.delay_even[code] = *delay_even[code];
        parameters.delay_odd[code] = *delay_odd[code];
    }
    if (std::fabs(parameters.delay_even[0]) > 0.1e-12)
        reader.fail_file("delay_even at code 0 must be 0, being measured from that edge");
    for (int code : required_trims)
        if (!trims.count(code)) reader.fail_file("slicer_trim has no code " + std::to_string(code));
    parameters.slicer_trim = trims;

    // One list of frequencies for every table
    const char* names[] = {"frontend_input", "clock_response", "clock_input"};
    FrequencyTable* others[] = {&frontend_input, &clock_response, &clock_input};
    for (int k = 0; k < 3; ++k)
        if (others[k]->points.empty()) reader.fail_file("no " + std::string(names[k]) + " record");
    const std::vector<Point>& reference = responses[0].points;
    auto same_frequencies = [&](const FrequencyTable& table, const std::string& what) {
        for (std::size_t k = 0; k < std::max(table.points.size(), reference.size()); ++k) {
            if (k >= table.points.size())
                reader.fail_file(what + " ends after " + std::to_string(table.points.size()) +
                                 " frequencies, frontend_response code 0 has " + std::to_string(reference.size()));
            if (k >= reference.size() ||
                std::fabs(table.points[k].frequency - reference[k].frequency) > 1e-9 * reference[k].frequency) {
                reader.set_line(table.lines[k]);
                reader.fail(what + " frequency differs from frontend_response code 0");
            }
        }
    };
    for (int code = 1; code < boost_codes; ++code)
        same_frequencies(responses[code], "frontend_response code " + std::to_string(code));
    for (int k = 0; k < 3; ++k) same_frequencies(*others[k], names[k]);
    for (const Point& point : reference) parameters.frequencies.push_back(point.frequency);
    const std::vector<double>& f = parameters.frequencies;
    if (f.front() > 10e6 * 1.001 || f.back() < 100e9 * 0.999)
        reader.fail_file("frequencies must run from 10 MHz to 100 GHz");
    for (std::size_t k = 1; k < f.size(); ++k)
        if (f[k] / f[k - 1] > std::pow(10.0, 1.0 / 20) * 1.001)
            reader.fail_file("frequencies " + std::to_string(f[k - 1]) + " and " + std::to_string(f[k]) +
                             " are further apart than 20 points a decade");
    for (int code = 0; code < boost_codes; ++code)
        for (const Point& point : responses[code].points) parameters.frontend_response[code].push_back(point.value);
    for (const Point& point : frontend_input.points) parameters.frontend_input.push_back(point.value);
    for (const Point& point : clock_response.points) parameters.clock_response.push_back(point.value);
    for (const Point& point : clock_input.points) parameters.clock_input.push_back(point.value);
    return parameters;
}

}  // namespace scrim::model
