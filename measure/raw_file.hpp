// Reader for ngspice raw files (binary and ASCII, real data)
#pragma once

#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace scrim::measure {

struct RawPlot {
    std::string title;
    std::string plotname;
    std::string flags;
    std::vector<std::string> names;
    std::vector<std::string> types;
    std::vector<std::vector<double>> values;

    std::size_t points() const { return values.empty() ? 0 : values.front().size(); }
    bool has(const std::string& name) const;
    const std::vector<double>& vector(const std::string& name) const;
    const std::vector<double>& time() const;
};

// Reads every plot in the file and keeps them in order. Any fault in the header or
// the data throws std::runtime_error naming the file and the fault.
std::vector<RawPlot> read_raw_plots(const std::string& path);

// The one transient plot of the file
RawPlot read_raw_transient(const std::string& path);

// One vector of a transient plot against its time
Waveform waveform_of(const RawPlot& plot, const std::string& name);

// Lower case, v(x) as x and i(x) as x#branch, so either spelling finds a vector
std::string normalise_vector_name(const std::string& name);

}  // namespace scrim::measure
