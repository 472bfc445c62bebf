#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>

#include "measure/bits.hpp"
#include "model/compare.hpp"
#include "tests/model/common.hpp"

using namespace scrim::model;

TEST_CASE("the model's aggressor bits are the lane's") {
    // The lane's command, with its seed
    std::string command = std::string(SCRIM_STIMULUS) +
                          " serial --pattern prbs31 --seed 0x2b5c93e1 --count 700 --rate 12g --amplitude 0.24 "
                          "--edge 15p --start 1.2e-9 --name aggressor --include aggressor.inc --bits-file aggressor.bits";
    CHECK(common::run(command, "stimulus") == 0);
    std::vector<int> lane = scrim::measure::read_bits(common::work("aggressor.bits"));
    std::vector<int> model = lane_aggressor_bits(0x2b5c93e1, 700);
    CHECK(lane.size() == 700);
    CHECK(lane == model);

    // Another seed gives other bits
    CHECK(lane_aggressor_bits(0x1234567, 700) != lane);
}
