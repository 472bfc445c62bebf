#include "measure/charge.hpp"

#include <array>
#include <cmath>
#include <stdexcept>
#include <string>

#include "measure/energy.hpp"

namespace scrim::measure {

namespace {

// Solves the 3 x 3 system by Gaussian elimination with partial pivoting
std::array<double, 3> solve(std::array<std::array<double, 4>, 3> rows) {
    for (int column = 0; column < 3; ++column) {
        int pivot = column;
        for (int row = column + 1; row < 3; ++row)
            if (std::fabs(rows[row][column]) > std::fabs(rows[pivot][column])) pivot = row;
        std::swap(rows[column], rows[pivot]);
        if (std::fabs(rows[column][column]) < 1e-12) throw std::runtime_error("data charge: the bit pattern is degenerate");
        for (int row = 0; row < 3; ++row) {
            if (row == column) continue;
            double factor = rows[row][column] / rows[column][column];
            for (int k = column; k < 4; ++k) rows[row][k] -= factor * rows[column][k];
        }
    }
    return {rows[0][3] / rows[0][0], rows[1][3] / rows[1][1], rows[2][3] / rows[2][2]};
}

}  // namespace

DataCharge data_charge(const Waveform& supply_current, const std::vector<int>& bits, const DataChargeOptions& options) {
    if (!(options.ui > 0)) throw std::invalid_argument("data charge: the UI must be positive");
    if (!(options.to > options.from)) throw std::invalid_argument("data charge: the window is empty");
    if (options.from < supply_current.start() || options.to > supply_current.stop())
        throw std::out_of_range("data charge: the window lies outside the current's span");

    // Period k carries bits 2k and 2k + 1. Each flying capacitor is refilled in the UI
    // after the one in which it drives its bit, and the driver switches a clock-buffer and
    // gate delay after the bench clock edge (about 0.6 UI at tt). So the period is integrated
    // from 1.5 to 3.5 UI after bit 2k leaves: it holds the refills of both of its bits, and
    // its ends fall midway between clock edges, where one refill has ended and the next
    // has not begun.
    std::vector<double> charge;
    std::vector<int> first, second;
    for (std::size_t k = 0; 2 * k + 1 < bits.size(); ++k) {
        double begin = options.launch + (2.0 * k + 1.5) * options.ui;
        double end = begin + 2 * options.ui;
        if (begin < options.from || end > options.to) continue;
        charge.push_back(-integrate(supply_current, begin, end));
        first.push_back(bits[2 * k]);
        second.push_back(bits[2 * k + 1]);
    }

    std::size_t periods = charge.size();
    std::size_t least = 4 * options.min_each_pair;
    if (periods < least)
        throw std::runtime_error("data charge: " + std::to_string(periods) + " periods inside the window, fewer than " +
                                 std::to_string(least));
    std::array<std::size_t, 4> pairs{};
    for (std::size_t k = 0; k < periods; ++k) ++pairs[2 * first[k] + second[k]];
    for (int pair = 0; pair < 4; ++pair)
        if (pairs[pair] < options.min_each_pair)
            throw std::runtime_error("data charge: bit pair " + std::to_string(pair >> 1) + std::to_string(pair & 1) +
                                     " occurs in " + std::to_string(pairs[pair]) + " periods, fewer than " +
                                     std::to_string(options.min_each_pair));

    // Normal equations on charges in fC, which keeps the pivots near the bit counts
    std::array<std::array<double, 4>, 3> rows{};
    double sum = 0;
    for (std::size_t k = 0; k < periods; ++k) {
        std::array<double, 3> x = {1.0, static_cast<double>(first[k]), static_cast<double>(second[k])};
        double y = charge[k] * 1e15;
        for (int i = 0; i < 3; ++i) {
            for (int j = 0; j < 3; ++j) rows[i][j] += x[i] * x[j];
            rows[i][3] += x[i] * y;
        }
        sum += charge[k];
    }
    std::array<double, 3> fit = solve(rows);

    DataCharge result;
    result.periods = periods;
    result.mean = sum / static_cast<double>(periods);
    if (!(result.mean > 0))
        throw std::runtime_error("data charge: the supply takes in charge over the window; check its orientation");
    result.first_bit = fit[1] * 1e-15;
    result.second_bit = fit[2] * 1e-15;
    double squares = 0;
    for (std::size_t k = 0; k < periods; ++k) {
        double error = charge[k] * 1e15 - (fit[0] + fit[1] * first[k] + fit[2] * second[k]);
        squares += error * error;
    }
    result.residual = std::sqrt(squares / static_cast<double>(periods)) * 1e-15;
    return result;
}

}  // namespace scrim::measure
