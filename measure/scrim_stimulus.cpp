// Writes PRBS stimulus as ngspice PWL sources and the bits sent
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "measure/bits.hpp"
#include "measure/options.hpp"
#include "measure/prbs.hpp"
#include "measure/stimulus.hpp"

using namespace scrim::measure;

namespace {

const char* usage = R"(usage: scrim_stimulus parallel|serial [flags]

parallel  PRBS as 8-bit words, one PWL source per bit line: v<name>0 .. v<name>7 on
          nodes <node>0 .. <node>7. Serial bit 8w+k of the pattern is bit k of word w,
          so bit 0 is the first bit sent on the line. Levels are 0 and the rail.
serial    one PWL source v<name> on node <node>. A one is offset + amplitude and a zero
          offset - amplitude (the source EMF).

Word (or bit) i holds from start + i/rate. Its edge begins there and lasts the edge
time. Before the start every line sits at its idle level (0 for parallel, the offset
for serial). Numbers take SPICE suffixes (15p, 1.5g, 240m).

flags (default in brackets)
  --include FILE      ngspice include file to write (required)
  --bits-file FILE    bits sent, 0/1 in the order sent (parallel: one word a line,
                      bit 0 first; serial: 64 a line)
  --pattern NAME      prbs7 (x^7+x^6+1) or prbs31 (x^31+x^28+1)
                      [parallel prbs7, serial prbs31]
  --seed N            generator state, the last bits sent with the newest in bit 0
                      (0x.. for hex) [prbs7 0x7f, prbs31 0x2b5c93e1]
  --skip N            bits to run the generator before the first bit sent [0]
  --words N           parallel: number of words (required)
  --count N           serial: number of bits (required)
  --rate HZ           word rate (parallel) [1.5g] or bit rate (serial) [12g]
  --rail V            parallel: high level, a number or an expression such as {vdd} [0.7]
  --amplitude V       serial: peak EMF about the offset [0.24]
  --offset V          serial: middle level [0]
  --edge S            edge time [15p]
  --start S           time of the first word or bit [0]
  --name NAME         source name stem [parallel d, serial aggressor]
  --node NAME         node or node prefix [the name]
  --ref NODE          reference node of every source [0]

The generator: b[n] = b[n-7] ^ b[n-6] (PRBS7) or b[n-31] ^ b[n-28] (PRBS31), the
register shifting left with the new bit in bit 0. From the PRBS7 seed 0x7f the
pattern begins 0000001000001100001010.

Prints bits = N (bits sent) and end_time_s = T (start + count/rate).
)";

const std::set<std::string> flags = {"include", "bits-file", "pattern", "seed", "skip",
                                     "words", "count", "rate", "rail", "amplitude",
                                     "offset", "edge", "start", "name", "node", "ref"};

std::string command_line(int argc, char** argv) {
    std::string text = "scrim_stimulus";
    for (int i = 1; i < argc; ++i) text += std::string(" ") + argv[i];
    return text;
}

int run(int argc, char** argv) {
    if (argc < 2 || std::string(argv[1]) == "--help" || std::string(argv[1]) == "-h") {
        std::fputs(usage, argc < 2 ? stderr : stdout);
        return argc < 2 ? 2 : 0;
    }
    std::string mode = argv[1];
    if (mode != "parallel" && mode != "serial")
        throw std::invalid_argument("first argument must be parallel or serial, not '" + mode + "'");
    Options options(argc, argv, 2, flags);
    if (options.help()) {
        std::fputs(usage, stdout);
        return 0;
    }
    bool parallel = mode == "parallel";

    // Pattern
    std::string pattern = options.get("pattern", parallel ? "prbs7" : "prbs31");
    std::uint64_t seed = options.has("seed")
                             ? static_cast<std::uint64_t>(parse_integer(options.get("seed", "")))
                             : default_seed(pattern);
    long long skip = options.integer("skip", 0);
    if (skip < 0) throw std::invalid_argument("--skip must not be negative");
    long long count = parallel ? options.integer("words", -1) : options.integer("count", -1);
    if (count <= 0) throw std::invalid_argument(parallel ? "--words must be given and positive"
                                                         : "--count must be given and positive");
    std::size_t bit_count = static_cast<std::size_t>(count) * (parallel ? 8 : 1);
    Prbs generator = make_prbs(pattern, seed);
    generator.skip(static_cast<std::uint64_t>(skip));
    std::vector<int> bits = generator.bits(bit_count);

    // Sources
    std::string name = options.get("name", parallel ? "d" : "aggressor");
    std::string node = options.get("node", name);
    PwlLine line;
    line.reference = options.get("ref", "0");
    line.period = 1.0 / options.number("rate", parallel ? 1.5e9 : 12e9);
    line.edge = options.number("edge", 15e-12);
    line.start = options.number("start", 0);

    std::ostringstream text;
    text << "* " << command_line(argc, argv) << '\n';
    if (parallel) {
        line.low = "0";
        line.idle = "0";
        line.high = options.get("rail", "0.7");
        for (int k = 0; k < 8; ++k) {
            std::vector<int> lane(static_cast<std::size_t>(count));
            for (std::size_t w = 0; w < lane.size(); ++w) lane[w] = bits[8 * w + k];
            line.source = "v" + name + std::to_string(k);
            line.node = node + std::to_string(k);
            write_pwl(text, line, lane);
        }
    } else {
        double amplitude = options.number("amplitude", 0.24);
        double offset = options.number("offset", 0);
        line.low = format_number(offset - amplitude);
        line.high = format_number(offset + amplitude);
        line.idle = format_number(offset);
        line.source = "v" + name;
        line.node = node;
        write_pwl(text, line, bits);
    }

    // Files
    std::string include = options.require("include");
    std::ofstream out(include);
    out << text.str();
    out.close();
    if (!out) throw std::runtime_error("cannot write " + include);
    if (options.has("bits-file")) write_bits(options.get("bits-file", ""), bits, parallel ? 8 : 64);

    std::printf("bits = %zu\n", bit_count);
    std::printf("end_time_s = %s\n", format_number(line.start + static_cast<double>(count) * line.period).c_str());
    return 0;
}

}  // namespace

int main(int argc, char** argv) { return tool_main("scrim_stimulus", run, argc, argv); }
