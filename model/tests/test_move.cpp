// the temperature move's pieces with known answers: the held lock's VCTRL after a supply drift, its reach, the
// lock on the far rows, the held pairs and the figures over them
#include "move.h"
#include "netlist.h"
#include "pump.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <fstream>
#include <sstream>
#include <string>

using namespace pll;

namespace {

const std::string root = PLL_SOURCE_DIR;

std::string text_of(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// band 5 on the window grid: 4 GHz/V on the first segment, 2 GHz/V inside, 1 GHz/V on the last
const std::string far_text = R"(corner tt
temp_c 125
vdd_v 0.7
rscale 1.0
cscale 1.0
fref_hz 250e6
osc 5 0.15 2.50e9
osc 5 0.20 2.70e9
osc 5 0.25 2.80e9
osc 5 0.30 2.90e9
osc 5 0.35 3.00e9
osc 5 0.40 3.10e9
osc 5 0.45 3.20e9
osc 5 0.50 3.30e9
osc 5 0.55 3.35e9
pump 10 20e-6 22e-6 0
vctrl_cap 0.3 50e-15
)";

Params far_params(const std::string& text = far_text)
{
    return parse_params(text, "far.txt", true, false);
}

MovedPair pair_of(double bandwidth, double margin, double reach, bool inside = true)
{
    MovedPair pair;
    pair.lock.inside = inside;
    if (inside) {
        pair.bandwidth = bandwidth;
        pair.margin = margin;
    }
    pair.reach = reach;
    return pair;
}

}

TEST(Move, HeldLockKeepsVddLessVctrlAndPushesOverKvco)
{
    // no pushing: VCTRL follows VDD; 0.5 GHz/V against 1 GHz/V of Kvco: half of it
    EXPECT_NEAR(held_vctrl(0.30, 0.70, 0.665, 1e9, 0), 0.265, 1e-12);
    EXPECT_NEAR(held_vctrl(0.30, 0.70, 0.665, 1e9, 0.5e9), 0.2825, 1e-12);
    EXPECT_NEAR(held_vctrl(0.30, 0.70, 0.735, 1e9, 0.5e9), 0.3175, 1e-12);
    // a band falling with VCTRL: the pushing adds to VDD's own move
    EXPECT_NEAR(held_vctrl(0.30, 0.70, 0.665, -1e9, 0.5e9), 0.2475, 1e-12);
    EXPECT_THROW(held_vctrl(0.30, 0.70, 0.665, 0, 0.5e9), InputError);
}

TEST(Move, ReachIsTheLeastOverBothSupplyEnds)
{
    // worst at the low end: 0.265 V at 0.665 V (65 mV above 0.20), 0.335 V at 0.735 V (135 mV)
    EXPECT_NEAR(reach_margin(0.30, 0.70, 1e9, 0), 0.065, 1e-9);
    // rising pushing: 0.2825 V at 0.665 V, 82.5 mV
    EXPECT_NEAR(reach_margin(0.30, 0.70, 1e9, 0.5e9), 0.0825, 1e-9);
    // worst at the high end: VDD - VCTRL 0.25 V at 0.665 V (50 mV from its 0.465 V top), falling pushing takes
    // it to 0.215 V at 0.735 V, 15 mV from the 0.535 V top there
    EXPECT_NEAR(reach_margin(0.415, 0.665, 1e9, -0.5e9), 0.015, 1e-9);
    // negative outside the window
    EXPECT_NEAR(reach_margin(0.18, 0.70, 1e9, 0), -0.055, 1e-9);
}

TEST(Move, FarLockInsideTheRowsIsTheCrossingWithTheLocalSlope)
{
    Params far = far_params();
    FarLock lock = far_lock(far, 5, 3.05e9);
    EXPECT_TRUE(lock.inside);
    EXPECT_NEAR(lock.vctrl, 0.375, 1e-9);
    EXPECT_NEAR(lock.kvco, 2e9, 1e3);
}

TEST(Move, FarLockBeyondTheRowsTakesTheEndSegment)
{
    Params far = far_params();
    // above: 0.55 V + 0.10 GHz at 1 GHz/V
    FarLock top = far_lock(far, 5, 3.45e9);
    EXPECT_FALSE(top.inside);
    EXPECT_NEAR(top.vctrl, 0.65, 1e-9);
    EXPECT_NEAR(top.kvco, 1e9, 1e3);
    // below: 0.15 V - 0.10 GHz at 4 GHz/V
    FarLock bottom = far_lock(far, 5, 2.40e9);
    EXPECT_FALSE(bottom.inside);
    EXPECT_NEAR(bottom.vctrl, 0.125, 1e-9);
    EXPECT_NEAR(bottom.kvco, 4e9, 1e3);
}

TEST(Move, FarLockFailsWithoutTheBandsRowsOverTheWindow)
{
    Params far = far_params();
    try {
        far_lock(far, 7, 3.0e9);
        FAIL() << "a band without rows was read";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("band 7"), std::string::npos) << error.what();
    }
    // the rows from 0.25 V only: the window's bottom is not measured
    std::string text = far_text;
    for (const char* row : {"osc 5 0.15 2.50e9\n", "osc 5 0.20 2.70e9\n"})
        text.erase(text.find(row), std::string(row).size());
    EXPECT_THROW(far_lock(far_params(text), 5, 3.0e9), InputError);
    // a flat end segment never reaches a target beyond it
    text = far_text;
    text.replace(text.find("osc 5 0.55 3.35e9"), 17, "osc 5 0.55 3.30e9");
    EXPECT_THROW(far_lock(far_params(text), 5, 3.45e9), InputError);
}

TEST(Move, FarFileWithoutDelaysIsReadAndAGarbledRowFails)
{
    Params far = far_params();
    EXPECT_EQ(far.osc.size(), 9u);
    // a model file still needs its delays
    EXPECT_THROW(parse_params(far_text, "far.txt"), InputError);
    std::string garbled = far_text;
    garbled.replace(garbled.find("osc 5 0.35 3.00e9"), 17, "osc 5 0.35 3.00eG");
    try {
        far_params(garbled);
        FAIL() << "a garbled row was read";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("far.txt:11"), std::string::npos) << error.what();
    }
}

TEST(Move, FiguresAreTheWorstPairInEveryOrder)
{
    // bandwidths 7, 5, 9 MHz, margins 58, 61, 52 deg, reaches 40, 10, 30 mV: every order gives the same figures
    std::vector<MovedPair> pairs = {pair_of(7e6, 58, 0.040), pair_of(5e6, 61, 0.010), pair_of(9e6, 52, 0.030)};
    std::sort(pairs.begin(), pairs.end(), [](const MovedPair& a, const MovedPair& b) { return a.reach < b.reach; });
    int orders = 0;
    do {
        MoveFigures figures = move_figures(pairs);
        ASSERT_TRUE(figures.bw_min && figures.bw_max && figures.pm_min);
        EXPECT_DOUBLE_EQ(*figures.bw_min, 5e6);
        EXPECT_DOUBLE_EQ(*figures.bw_max, 9e6);
        EXPECT_DOUBLE_EQ(*figures.pm_min, 52);
        EXPECT_DOUBLE_EQ(figures.reach_min, 0.010);
        EXPECT_EQ(figures.lost, 0);
        EXPECT_EQ(figures.pairs, 3);
        ++orders;
    } while (std::next_permutation(pairs.begin(), pairs.end(),
                                   [](const MovedPair& a, const MovedPair& b) { return a.reach < b.reach; }));
    EXPECT_EQ(orders, 6);
}

TEST(Move, LostPairsCountAndGiveNoBandwidth)
{
    // one beyond its rows (no bandwidth), one inside them whose lock leaves the window at a supply end
    std::vector<MovedPair> pairs = {pair_of(7e6, 58, 0.040), pair_of(0, 0, -0.080, false), pair_of(8e6, 60, -0.002)};
    MoveFigures figures = move_figures(pairs);
    EXPECT_EQ(figures.lost, 2);
    EXPECT_EQ(figures.pairs, 3);
    EXPECT_DOUBLE_EQ(figures.reach_min, -0.080);
    EXPECT_DOUBLE_EQ(*figures.bw_min, 7e6);
    EXPECT_DOUBLE_EQ(*figures.bw_max, 8e6);
    // no pair inside its rows: no bandwidth at all, and a pair beyond them is lost whatever its reach reads
    MoveFigures none = move_figures({pair_of(0, 0, -0.080, false), pair_of(0, 0, 0.010, false)});
    EXPECT_FALSE(none.bw_min || none.bw_max || none.pm_min);
    EXPECT_EQ(none.lost, 2);
}

TEST(Move, OnlyTheOtherEndIsAMove)
{
    EXPECT_EQ(other_end(-40), 125);
    EXPECT_EQ(other_end(125), -40);
    EXPECT_THROW(other_end(25), InputError);
    Params near = parse_params(text_of(root + "/tests/cases/move_cold.txt"), "move_cold.txt");
    Params far = read_params(root + "/tests/cases/move_hot.txt", true, false);
    EXPECT_NO_THROW(check_far(near, far));
    far.temp_c = -40;
    EXPECT_THROW(check_far(near, far), InputError);
    far.temp_c = 125;
    far.vdd = 0.665;
    EXPECT_THROW(check_far(near, far), InputError);
}

TEST(Move, HeldPairsAreTheSearchsBandsAndTheColdStarts)
{
    // the fitted bank of model_tt.txt at -40 C: the search may end on band 18 for 3.0 GHz, 12 or 13 for 3.5 GHz
    // and 8 for 4.0 GHz (the slowest band at or above 0.980 and 0.986 of each target at VMID); the cold starts
    // end on 18, 13 and 8; trims from the product's table
    Design near{parse_params(text_of(root + "/tests/cases/move_cold.txt"), "move_cold.txt"),
                read_filter(root + "/spice/lpf.sp", 1.0, 1.0)};
    std::vector<double> at_mid = vmid_frequencies(near.params);
    ASSERT_EQ(at_mid.size(), 32u);
    std::vector<HeldPair> pairs = held_pairs(near);
    ASSERT_EQ(pairs.size(), 4u);
    const int want[][2] = {{12, 18}, {14, 12}, {14, 13}, {16, 8}};
    for (size_t k = 0; k < pairs.size(); ++k) {
        EXPECT_EQ(pairs[k].ratio, want[k][0]);
        EXPECT_EQ(pairs[k].band, want[k][1]);
        EXPECT_EQ(pairs[k].trim, table_trim(near, pairs[k].ratio, pairs[k].band));
        // each search band is the slowest at or above a share of the target
        double target = pairs[k].ratio * 250e6, f = at_mid[pairs[k].band];
        EXPECT_GE(f, 0.980 * target);
        bool slowest = false;
        for (double share : {0.980, 0.986}) {
            bool is = f >= share * target;
            for (double other : at_mid)
                is = is && !(other >= share * target && other < f);
            slowest = slowest || is;
        }
        EXPECT_TRUE(slowest) << "ratio " << pairs[k].ratio << " band " << pairs[k].band;
    }
    // band 20 raised to 3.10 GHz at VMID: the slowest band at or above either share of 3.0 GHz stays band 18,
    // but the search's successive approximation, which takes band 20 as reaching, ends there, where the cold start
    // locks: the move holds both
    Design raised = near;
    double scale = 3.10e9 / at_mid[20];
    for (auto& row : raised.params.osc)
        if (row.band == 20)
            row.freq *= scale;
    std::vector<HeldPair> both = held_pairs(raised);
    ASSERT_EQ(both.size(), 5u);
    EXPECT_EQ(both[0].band, 18);
    EXPECT_EQ(both[1].ratio, 12);
    EXPECT_EQ(both[1].band, 20);
    ColdStartOptions start;
    start.ratio = 12;
    EXPECT_EQ(cold_start(raised, start).band, 20);

    // a band without its VMID row leaves the search's bands unknown
    Params gap = near.params;
    gap.osc.erase(std::remove_if(gap.osc.begin(), gap.osc.end(),
                                 [](const OscRow& row) { return row.band == 20 && std::abs(row.vctrl - 0.35) < 1e-6; }),
                  gap.osc.end());
    EXPECT_THROW(vmid_frequencies(gap), InputError);
}

TEST(Move, APairTakesTheRingPumpAndCapacitanceOfTheFarEndAndThePushingOfTheNear)
{
    // move_hot.txt: band 13 at 0.965 of its near rows, the pump at 0.92 and the capacitance at 1.05 of the near
    // ones; the near file's pushing is 1464 MHz/V in every band
    Design near{parse_params(text_of(root + "/tests/cases/move_cold.txt"), "move_cold.txt"),
                read_filter(root + "/spice/lpf.sp", 1.0, 1.0)};
    Design far{read_params(root + "/tests/cases/move_hot.txt", true, false), near.filter};
    MovedPair moved = move_pair(near, far, {14, 13, 20});
    OscTable rows(far.params.osc);
    ASSERT_TRUE(moved.lock.inside);
    EXPECT_NEAR(moved.lock.vctrl, *rows.lock_voltage(13, 3.5e9, 0, 1), 1e-12);
    EXPECT_NEAR(moved.lock.kvco, rows.slope(13, moved.lock.vctrl), 1.0);
    ASSERT_TRUE(moved.lock_near.has_value());
    EXPECT_GT(moved.lock.vctrl - *moved.lock_near, 0.05);
    EXPECT_NEAR(moved.icp, 0.92 * pump_at(near.params, 20).icp(), 1e-4 * moved.icp);
    EXPECT_NEAR(moved.kvdd, 1.464e9, 1e3);
    LinearLoop loop{0.92 * pump_at(near.params, 20).icp(), moved.lock.kvco, 14, near.filter.r1, near.filter.c1,
                    near.filter.c2 + 1.05 * device_cap(near.params, moved.lock.vctrl), 4e-9};
    ASSERT_TRUE(moved.bandwidth && moved.margin);
    EXPECT_NEAR(*moved.bandwidth, loop.bandwidth_hz(), 1e-3 * loop.bandwidth_hz());
    EXPECT_NEAR(*moved.margin, loop.phase_margin_deg(), 0.01);
    EXPECT_NEAR(moved.reach, reach_margin(moved.lock.vctrl, 0.7, moved.lock.kvco, 1.464e9), 1e-12);
}
