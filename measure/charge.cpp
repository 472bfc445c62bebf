#include "measure/charge.hpp"

#include <array>
#include <cmath>

#include <Eigen/Dense>
#include <stdexcept>
#include <string>

#include "measure/energy.hpp"

namespace scrim::measure {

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

    // Least squares on charges in fC. Every bit pair occurs, so the columns are independent.
    Eigen::MatrixXd design(periods, 3);
    Eigen::VectorXd measured(periods);
    double sum = 0;
    for (std::size_t k = 0; k < periods; ++k) {
        Eigen::Index row = static_cast<Eigen::Index>(k);
        design.row(row) << 1.0, first[k], second[k];
        measured(row) = charge[k] * 1e15;
        sum += charge[k];
    }
    Eigen::Vector3d fit = design.colPivHouseholderQr().solve(measured);

    DataCharge result;
    result.periods = periods;
    result.mean = sum / static_cast<double>(periods);
    if (!(result.mean > 0))
        throw std::runtime_error("data charge: the supply takes in charge over the window; check its orientation");
    result.first_bit = fit[1] * 1e-15;
    result.second_bit = fit[2] * 1e-15;
    double residual = (design * fit - measured).norm();
    result.residual = residual / std::sqrt(static_cast<double>(periods)) * 1e-15;
    return result;
}

}  // namespace scrim::measure
