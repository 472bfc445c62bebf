#include "model/analog.hpp"

#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include "channel/channel.hpp"

namespace scrim::model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr Complex j{0.0, 1.0};

// Fine grid and window of the pulses
constexpr int points_per_ui = 128;
constexpr int first_window_ui = 384;
constexpr int window_doublings = 3;
constexpr double pre_margin = 0.5e-9;
constexpr double taper_from = 0.8;  // of the highest tabled frequency

double sinc(double x) { return x == 0.0 ? 1.0 : std::sin(pi * x) / (pi * x); }

double taper(double frequency, double highest) {
    double from = taper_from * highest;
    if (frequency <= from) return 1.0;
    if (frequency >= highest) return 0.0;
    return 0.5 * (1.0 + std::cos(pi * (frequency - from) / (highest - from)));
}

}  // namespace

double Pulse::at(double time) const {
    double position = (time - start) / step;
    if (position < 0 || value.empty()) return 0;
    auto index = static_cast<std::size_t>(position);
    if (index + 1 >= value.size()) return 0;
    double share = position - static_cast<double>(index);
    return value[index] + share * (value[index + 1] - value[index]);
}

double Pulse::slope(double time) const {
    double position = (time - start) / step;
    if (position < 0 || value.empty()) return 0;
    auto index = static_cast<std::size_t>(position);
    if (index + 1 >= value.size()) return 0;
    return (value[index + 1] - value[index]) / step;
}

FrequencyTable::FrequencyTable(std::vector<double> frequencies, const std::vector<Complex>& values)
    : frequencies_(std::move(frequencies)) {
    if (frequencies_.size() != values.size() || frequencies_.size() < 2)
        throw std::invalid_argument("frequency table needs matching frequencies and values");
    double previous = 0;
    for (std::size_t k = 0; k < values.size(); ++k) {
        log_frequency_.push_back(std::log(frequencies_[k]));
        log_magnitude_.push_back(std::log(std::max(std::abs(values[k]), 1e-300)));
        double angle = std::arg(values[k]);
        if (k > 0) angle -= 2 * pi * std::round((angle - previous) / (2 * pi));
        phase_.push_back(angle);
        previous = angle;
    }
    lowest_ = values.front();
    dc_ = std::abs(lowest_) * (lowest_.real() < 0 ? -1.0 : 1.0);
}

Complex FrequencyTable::at(double frequency) const {
    if (frequency <= 0) return dc_;
    if (frequency < frequencies_.front()) return dc_ + (lowest_ - dc_) * (frequency / frequencies_.front());
    if (frequency > frequencies_.back()) return 0.0;
    double x = std::log(frequency);
    auto above = std::upper_bound(log_frequency_.begin(), log_frequency_.end(), x);
    std::size_t high = std::min<std::size_t>(static_cast<std::size_t>(above - log_frequency_.begin()),
                                             log_frequency_.size() - 1);
    std::size_t low = high - 1;
    double share = (x - log_frequency_[low]) / (log_frequency_[high] - log_frequency_[low]);
    double magnitude = std::exp(log_magnitude_[low] + share * (log_magnitude_[high] - log_magnitude_[low]));
    double angle = phase_[low] + share * (phase_[high] - phase_[low]);
    return std::polar(magnitude, angle);
}

TwoPort two_port(Complex s11, Complex s21, double reference) {
    // Symmetric and reciprocal, so S22 = S11 and S12 = S21
    TwoPort t;
    t.a = (1.0 - s11 * s11 + s21 * s21) / (2.0 * s21);
    t.b = reference * ((1.0 + s11) * (1.0 + s11) - s21 * s21) / (2.0 * s21);
    t.c = ((1.0 - s11) * (1.0 - s11) - s21 * s21) / (2.0 * s21 * reference);
    t.d = t.a;
    return t;
}

// The transmitter is taken as an EMF E behind 50 ohm with its pad Yp = jwCp at the near end. The
// characterisation loads that pad with 50 ohm, G = 1/50, so Vc = E G / (2G + Yp). On the line,
// whose input admittance with the far load Zf is Yin = (C Zf + D) / (A Zf + B), the near end is
// Vn = E G / (G + Yp + Yin), and the far end Vf = Vn / (A + B / Zf). Hence
//   Vf / Vc = (2G + Yp) / (G + Yp + Yin) / (A + B / Zf).
Complex far_over_characterised(const TwoPort& line, Complex far_load, double frequency) {
    double g = 1.0 / source_resistance;
    Complex pad = j * (2 * pi * frequency * pad_capacitance);
    Complex input = (line.c * far_load + line.d) / (line.a * far_load + line.b);
    Complex near_over_characterised = (2.0 * g + pad) / (g + pad + input);
    return near_over_characterised / (line.a + line.b / far_load);
}

// The aggressor's source drives its pad and a near-matched line, so the wave it launches is
// a = E / (2 + jw 50 Cp). The ladder's far-end term gives the victim's far end into 50 ohm,
// V50 = S_fe a. The victim's far end is a source of impedance Zo = (D Zs + B) / (C Zs + A), with
// Zs the transmitter's 50 ohm and pad, so its open voltage is V50 (Zo + 50) / 50 and the pad
// with the load Zf sees
//   Vf / E = S_fe / (2 + jw 50 Cp) * (Zo + 50) / 50 * Zf / (Zo + Zf).
Complex crosstalk_over_emf(const TwoPort& victim, Complex far_end, Complex far_load, double frequency) {
    double omega = 2 * pi * frequency;
    Complex launched = 1.0 / (2.0 + j * (omega * source_resistance * pad_capacitance));
    Complex source = 1.0 / (1.0 / source_resistance + j * (omega * pad_capacitance));
    Complex output = (victim.d * source + victim.b) / (victim.c * source + victim.a);
    return far_end * launched * (output + source_resistance) / source_resistance * far_load / (output + far_load);
}

ChannelName channel_named(const std::string& name) {
    if (name == "long") return ChannelName::long_channel;
    if (name == "short") return ChannelName::short_channel;
    if (name == "long80") return ChannelName::long80;
    if (name == "beyond") return ChannelName::beyond;
    throw std::invalid_argument("unknown channel '" + name + "' (long, short, long80 or beyond)");
}

std::string name_of(ChannelName channel) {
    switch (channel) {
        case ChannelName::long_channel: return "long";
        case ChannelName::short_channel: return "short";
        case ChannelName::long80: return "long80";
        case ChannelName::beyond: return "beyond";
    }
    return "?";
}

ChannelTransfers package_channel(ChannelName name) {
    using namespace scrim::channel;
    static const Design design = fit_design();
    static const std::vector<Ladder> ladders = build_channels(design);

    auto through = [](std::shared_ptr<const Ladder> ladder) {
        return [ladder](double frequency) {
            Response response = respond(*ladder, frequency);
            return two_port(response.reflection, response.through);
        };
    };
    auto short_ladder = std::make_shared<const Ladder>(ladders[0]);
    auto long_ladder = std::make_shared<const Ladder>(ladders[1]);
    auto coupled = std::make_shared<const Ladder>(ladders[2]);

    ChannelTransfers channel;
    switch (name) {
        case ChannelName::long_channel:
            // The aggressor's far ports stand terminated in 50 ohm, as in the ladder's own response.
            channel.data = through(coupled);
            channel.far_end = [coupled](double frequency) { return respond(*coupled, frequency).far_end; };
            channel.clock = through(long_ladder);
            channel.summary = "channel_long_coupled (victim, aggressor at its far-end crosstalk), clock on channel_long";
            break;
        case ChannelName::short_channel:
            channel.data = through(short_ladder);
            channel.clock = channel.data;
            channel.summary = "channel_short for data and clock, no aggressor";
            break;
        case ChannelName::long80:
        case ChannelName::beyond: {
            // Twice and three times the long channel, on the same line
            int times = name == ChannelName::long80 ? 2 : 3;
            Construction construction = design.long_channel;
            construction.length *= times;
            construction.sections *= times;
            std::string label = name == ChannelName::long80 ? "80" : "120";
            auto ladder = std::make_shared<const Ladder>(build("channel_" + label + "mm", design.line, construction));
            channel.data = through(ladder);
            channel.clock = channel.data;
            channel.summary = label + " mm ladder from the long channel's construction and line, data and clock, no aggressor";
            break;
        }
    }
    return channel;
}

ChannelTransfers ideal_channel(double gain, double delay) {
    // A matched line of this delay and loss seen as a two-port: A = D = cosh, B = 50 sinh,
    // C = sinh / 50 with e^-gamma = gain e^-jwT. Loaded by 50 ohm it passes gain e^-jwT.
    ChannelTransfers channel;
    channel.data = [gain, delay](double frequency) {
        Complex forward = gain * std::exp(-j * (2 * pi * frequency * delay));
        Complex backward = 1.0 / forward;
        TwoPort t;
        t.a = t.d = 0.5 * (forward + backward);
        t.b = source_resistance * 0.5 * (backward - forward);
        t.c = 0.5 * (backward - forward) / source_resistance;
        return t;
    };
    channel.clock = channel.data;
    channel.summary = "ideal line, gain " + std::to_string(gain) + ", delay " + std::to_string(delay * 1e12) + " ps";
    return channel;
}

Analog::Analog(const Parameters& parameters, ChannelTransfers channel)
    : parameters_(parameters), channel_(std::move(channel)) {
    const Parameters& p = parameters_;
    for (int code = 0; code < boost_codes; ++code) frontend_.emplace_back(p.frequencies, p.frontend_response[code]);
    frontend_input_ = FrequencyTable(p.frequencies, p.frontend_input);
    clock_response_ = FrequencyTable(p.frequencies, p.clock_response);
    clock_input_ = FrequencyTable(p.frequencies, p.clock_input);

    // Packets
    // Long runs of ones give (k + 1/2) A / T and of zeros (k - 1/2) A / T, with A the area of
    // Delta. Both levels hold when k = (L1 + L0) / 2 (L1 - L0) and A = (L1 - L0) T, so Delta is
    // scaled to that area.
    double swing = p.tx_level_one - p.tx_level_zero;
    if (swing == 0) throw std::runtime_error("tx_level_one equals tx_level_zero, no packet can be derived");
    double area = 0;
    for (double v : p.tx_pulse) area += v * p.tx_step;
    if (area == 0) throw std::runtime_error("tx_pulse has no area");
    area_scale_ = swing * p.ui / area;
    if (area_scale_ < 0)
        throw std::runtime_error("tx_pulse's area and tx_level_one - tx_level_zero differ in sign (swapped levels "
                                 "or an inverted pulse)");
    if (area_scale_ < 0.8 || area_scale_ > 1.25) {
        std::ostringstream message;
        message << "tx_pulse's area gives " << swing / area_scale_ * 1e3
                << " mV a UI against the levels' difference of " << swing * 1e3 << " mV";
        throw std::runtime_error(message.str());
    }
    packet_ = (p.tx_level_one + p.tx_level_zero) / (2 * swing);
    transmitter_.start = p.tx_start;
    transmitter_.step = p.tx_step;
    for (double v : p.tx_pulse) transmitter_.value.push_back(v * area_scale_);
    grid_step_ = p.ui / points_per_ui;

    // Forwarded clock, 1 on rising bench edges and 0 on falling ones, as a Fourier series
    double fundamental = 1.0 / (2 * p.ui);
    double highest = clock_response_.highest();
    for (int m = 0; m * fundamental <= highest; ++m) {
        double f = m * fundamental;
        double pattern = (packet_ + 0.5) + (packet_ - 0.5) * (m % 2 ? -1.0 : 1.0);
        clock_harmonics_.push_back(fundamental * delta_spectrum(f) * pattern * clock_transfer(f) * taper(f, highest));
    }
    const int points = 2048;
    double period = 2 * p.ui;
    std::vector<double> rising;
    double best_slope = 0;
    double previous = clock_wave(0);
    for (int k = 1; k <= points; ++k) {
        double t = period * k / points;
        double now = clock_wave(t);
        if (previous <= 0 && now > 0) {
            double low = t - period / points, high = t;
            for (int step = 0; step < 60; ++step) {
                double middle = 0.5 * (low + high);
                (clock_wave(middle) <= 0 ? low : high) = middle;
            }
            double crossing = std::fmod(0.5 * (low + high), period);
            double slope = (clock_wave(crossing + 0.5e-12) - clock_wave(crossing - 0.5e-12)) / 1e-12;
            rising.push_back(crossing);
            if (slope > best_slope) {
                best_slope = slope;
                clock_crossing_ = crossing;
            }
        }
        previous = now;
    }
    clock_crossing_count_ = static_cast<int>(rising.size());
    if (rising.empty()) throw std::runtime_error("the forwarded clock at the restore input never crosses zero");
}

Complex Analog::delta_spectrum(double frequency) const {
    // Spectrum of the linearly interpolated samples: the sampled sum times sinc^2
    Complex sum = 0;
    Complex turn = std::exp(-j * (2 * pi * frequency * transmitter_.step));
    Complex phasor = std::exp(-j * (2 * pi * frequency * transmitter_.start));
    for (double v : transmitter_.value) {
        sum += v * phasor;
        phasor *= turn;
    }
    double window = sinc(frequency * transmitter_.step);
    return sum * transmitter_.step * window * window;
}

Complex Analog::data_transfer(double frequency, int boost) const {
    return far_over_characterised(channel_.data(frequency), frontend_input_.at(frequency), frequency) *
           frontend_.at(boost).at(frequency);
}

Complex Analog::aggressor_transfer(double frequency, int boost) const {
    if (!channel_.far_end) return 0.0;
    return crosstalk_over_emf(channel_.data(frequency), channel_.far_end(frequency), frontend_input_.at(frequency),
                              frequency) *
           frontend_.at(boost).at(frequency);
}

Complex Analog::clock_transfer(double frequency) const {
    return far_over_characterised(channel_.clock(frequency), clock_input_.at(frequency), frequency) *
           clock_response_.at(frequency);
}

double Analog::clock_wave(double time) const {
    double omega = 2 * pi / (2 * parameters_.ui);
    double sum = clock_harmonics_[0].real();
    for (std::size_t m = 1; m < clock_harmonics_.size(); ++m)
        sum += 2 * (clock_harmonics_[m] * std::exp(j * (omega * static_cast<double>(m) * time))).real();
    return sum;
}

double Analog::long_run(int boost, int bit) const {
    double level = bit ? parameters_.tx_level_one : parameters_.tx_level_zero;
    return offset(boost) + level * data_transfer(0.0, boost).real();
}

Pulse Analog::build(const std::function<Complex(double)>& spectrum_of, double start, const char* what,
                    double dc_expected) {
    double highest = parameters_.frequencies.back();
    std::string fault;
    for (int doubling = 0; doubling <= window_doublings; ++doubling) {
        int count = points_per_ui * first_window_ui << doubling;
        double dt = grid_step_;
        double df = 1.0 / (count * dt);
        int bins = count / 2 + 1;
        auto* spectrum = static_cast<fftw_complex*>(fftw_malloc(sizeof(fftw_complex) * bins));
        std::vector<double> samples(static_cast<std::size_t>(count));
        fftw_plan plan = fftw_plan_dft_c2r_1d(count, spectrum, samples.data(), FFTW_ESTIMATE);
        for (int k = 0; k < bins; ++k) {
            double f = k * df;
            Complex value = 0.0;
            if (f <= highest) value = spectrum_of(f) * taper(f, highest) * std::exp(j * (2 * pi * f * start));
            spectrum[k][0] = value.real();
            spectrum[k][1] = value.imag();
        }
        fftw_execute(plan);
        fftw_destroy_plan(plan);
        fftw_free(spectrum);
        for (double& v : samples) v *= df;

        // Step response, settled and unwrapped
        double peak = 0, largest_step = 0, step = 0;
        std::vector<double> integral(samples.size());
        for (std::size_t i = 0; i < samples.size(); ++i) {
            peak = std::max(peak, std::fabs(samples[i]));
            step += samples[i] * dt;
            integral[i] = step;
            largest_step = std::max(largest_step, std::fabs(step));
        }
        double tolerance = 0.005 * std::max(largest_step, std::fabs(dc_expected)) + 1e-15;
        auto before = static_cast<std::size_t>(std::max(0.0, (pre_margin - 0.1e-9) / dt));
        auto settled = static_cast<std::size_t>(0.9 * count);
        double final_value = integral[settled];
        double worst_late = 0;
        for (std::size_t i = settled; i < integral.size(); ++i)
            worst_late = std::max(worst_late, std::fabs(integral[i] - dc_expected));
        std::ostringstream message;
        if (std::fabs(integral[before]) > tolerance) {
            message << what << ": the step response holds " << integral[before] << " V s before the pulse, a tail "
                    << "wrapped round a " << count * dt * 1e9 << " ns window";
        } else if (std::fabs(final_value - dc_expected) > tolerance || worst_late > tolerance) {
            message << what << ": the step response ends at " << final_value << " V s against the DC product "
                    << dc_expected << " V s in a " << count * dt * 1e9 << " ns window";
        } else {
            Pulse pulse;
            pulse.start = start;
            pulse.step = dt;
            pulse.value = std::move(samples);
            // Trim the settled tail
            std::size_t last = pulse.value.size();
            while (last > 1 && std::fabs(pulse.value[last - 1]) < 1e-6 * peak) --last;
            pulse.value.resize(std::min(pulse.value.size(), last + 1));
            window_ = std::max(window_, count * dt);
            return pulse;
        }
        fault = message.str();
    }
    throw std::runtime_error(fault);
}

const Pulse& Analog::data(int boost) {
    if (boost < 0 || boost >= boost_codes) throw std::invalid_argument("boost code outside 0..15");
    auto found = data_.find(boost);
    if (found != data_.end()) return found->second;
    double area = 0;
    for (double v : transmitter_.value) area += v * transmitter_.step;
    double dc = area * data_transfer(0.0, boost).real();
    double start = std::min(parameters_.tx_start, 0.0) - pre_margin;
    Pulse pulse = build([&](double f) { return delta_spectrum(f) * data_transfer(f, boost); }, start,
                        "data pulse", dc);
    return data_.emplace(boost, std::move(pulse)).first->second;
}

const Pulse& Analog::aggressor(int boost) {
    if (boost < 0 || boost >= boost_codes) throw std::invalid_argument("boost code outside 0..15");
    auto found = aggressor_.find(boost);
    if (found != aggressor_.end()) return found->second;
    Pulse pulse;
    if (has_aggressor()) {
        double ui = parameters_.ui;
        double dc = aggressor_amplitude * ui * aggressor_transfer(0.0, boost).real();
        // One bit of the source: a UI wide with linear edges, each starting on its boundary
        auto bit = [&](double f) {
            return aggressor_amplitude * ui * sinc(f * ui) * sinc(f * aggressor_edge) *
                   std::exp(-j * (pi * f * (ui + aggressor_edge)));
        };
        pulse = build([&](double f) { return bit(f) * aggressor_transfer(f, boost); }, -pre_margin,
                      "aggressor pulse", dc);
    }
    return aggressor_.emplace(boost, std::move(pulse)).first->second;
}

}  // namespace scrim::model
