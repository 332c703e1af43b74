// pllmodel move on the cases of tests/cases/move_cases.py: each figure is the worst of the pairs it prints, whose
// worst lies inside the list; a pair beyond its rows is lost and gives no bandwidth; a missing or garbled input
// fails with no figure
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

namespace {

const std::string root = PLL_SOURCE_DIR;
const std::string out = FIGURES_OUT;
const std::string cases = root + "/tests/cases/";

std::string text_of(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

struct MoveRun {
    int status = -1;
    std::map<std::string, double> figures;
    std::string log;
    std::vector<double> bandwidth_mhz, margin_deg, reach_mv;
    int pairs = 0, lost = 0;
};

std::vector<double> numbers(const std::string& text, const std::string& pattern)
{
    std::vector<double> values;
    std::regex line(pattern);
    for (auto it = std::sregex_iterator(text.begin(), text.end(), line); it != std::sregex_iterator(); ++it)
        values.push_back(std::stod((*it)[1]));
    return values;
}

MoveRun run_move(const std::string& name, const std::string& arguments)
{
    std::string stdout_path = out + "/" + name + ".out", stderr_path = out + "/" + name + ".err";
    std::string command = std::string(PLLMODEL) + " move " + arguments + " >" + stdout_path + " 2>" + stderr_path;
    MoveRun run;
    run.status = std::system(command.c_str());
    std::string text = text_of(stdout_path);
    run.log = text_of(stderr_path);
    std::regex figure(R"(^(\w+) = (\S+)$)", std::regex::multiline);
    for (auto it = std::sregex_iterator(text.begin(), text.end(), figure); it != std::sregex_iterator(); ++it)
        run.figures[(*it)[1]] = std::stod((*it)[2]);
    run.bandwidth_mhz = numbers(run.log, R"(move ratio \d+ band +\d+ .* bandwidth ([0-9.]+) MHz)");
    run.margin_deg = numbers(run.log, R"(move ratio \d+ band +\d+ .* margin ([0-9.]+) deg)");
    run.reach_mv = numbers(run.log, R"(move ratio \d+ band +\d+ .* reach (-?[0-9.]+) mV)");
    run.pairs = int(numbers(run.log, R"(move ratio (\d+) band)").size());
    run.lost = int(numbers(run.log, R"(move ratio (\d+) band .*, lost\n)").size());
    return run;
}

std::string standard(const std::string& far)
{
    return "--params " + cases + "move_cold.txt --far " + far + " --netlist " + root + "/spice/lpf.sp";
}

double least(const std::vector<double>& v) { return *std::min_element(v.begin(), v.end()); }
double most(const std::vector<double>& v) { return *std::max_element(v.begin(), v.end()); }

// move_hot.txt with its lines changed: each (from, to) replaces every line starting with `from` by `to` (none: drop)
std::string far_variant(const std::string& name, const std::vector<std::pair<std::string, std::string>>& edits)
{
    std::istringstream in(text_of(cases + "move_hot.txt"));
    std::string result;
    for (std::string line; std::getline(in, line);) {
        bool kept = true;
        for (const auto& [from, to] : edits)
            if (line.rfind(from, 0) == 0) {
                kept = false;
                if (!to.empty())
                    result += to + "\n";
            }
        if (kept)
            result += line + "\n";
    }
    std::string path = out + "/" + name + ".txt";
    std::ofstream(path) << result;
    return path;
}

void expect_failure(const MoveRun& run, const std::string& message)
{
    EXPECT_NE(run.status, 0);
    EXPECT_TRUE(run.figures.empty()) << "a figure printed";
    EXPECT_NE(run.log.find(message), std::string::npos) << "the message does not name '" << message << "': " << run.log;
}

}

TEST(MoveFigures, EachFigureIsTheWorstPairAndTheWorstLiesInside)
{
    MoveRun run = run_move("move_hot", standard(cases + "move_hot.txt"));
    ASSERT_EQ(run.status, 0) << run.log;
    // ratio 12 band 18, ratio 14 bands 12 and 13, ratio 16 band 8: every one locks within its rows
    ASSERT_EQ(run.pairs, 4);
    ASSERT_EQ(run.bandwidth_mhz.size(), 4u);
    ASSERT_EQ(run.margin_deg.size(), 4u);
    ASSERT_EQ(run.reach_mv.size(), 4u);
    EXPECT_EQ(run.figures.at("tmove_pairs"), 4);
    EXPECT_EQ(run.figures.at("tmove_lost"), 0);
    // the items print to 0.001 MHz, 0.01 deg and 0.01 mV
    EXPECT_NEAR(run.figures.at("tmove_bw_min_mhz"), least(run.bandwidth_mhz), 0.00051);
    EXPECT_NEAR(run.figures.at("tmove_bw_max_mhz"), most(run.bandwidth_mhz), 0.00051);
    EXPECT_NEAR(run.figures.at("tmove_pm_min_deg"), least(run.margin_deg), 0.0051);
    EXPECT_NEAR(run.figures.at("tmove_reach_mv"), least(run.reach_mv), 0.0051);
    // the case can tell: each worst lies clear of the first and the last item
    for (auto* items : {&run.bandwidth_mhz, &run.margin_deg, &run.reach_mv})
        EXPECT_GT(std::min(items->front(), items->back()) - least(*items), 0.1);
    EXPECT_GT(most(run.bandwidth_mhz) - std::max(run.bandwidth_mhz.front(), run.bandwidth_mhz.back()), 0.1);
}

TEST(MoveFigures, APairBeyondItsRowsIsLostWithoutABandwidth)
{
    // band 18 at 0.93 of its near rows: 3.0 GHz lies above its top row
    MoveRun held = run_move("move_hot_held", standard(cases + "move_hot.txt"));
    MoveRun run = run_move("move_hot_lost", standard(cases + "move_hot_lost.txt"));
    ASSERT_EQ(run.status, 0) << run.log;
    EXPECT_EQ(run.pairs, 4);
    EXPECT_EQ(run.lost, 1);
    EXPECT_EQ(run.figures.at("tmove_lost"), 1);
    EXPECT_NE(run.log.find("band 18 trim 27: lock at -40 C 0.3574 V, at 125 C 0.64"), std::string::npos) << run.log;
    EXPECT_NE(run.log.find("beyond the rows"), std::string::npos);
    // its reach is the least and negative; the bandwidths are the other three pairs'
    ASSERT_EQ(run.bandwidth_mhz.size(), 3u);
    EXPECT_LT(run.figures.at("tmove_reach_mv"), -100);
    EXPECT_NEAR(run.figures.at("tmove_reach_mv"), least(run.reach_mv), 0.0051);
    EXPECT_NEAR(run.figures.at("tmove_bw_min_mhz"), least(run.bandwidth_mhz), 0.00051);
    EXPECT_EQ(run.figures.at("tmove_bw_min_mhz"), held.figures.at("tmove_bw_min_mhz"));
    EXPECT_EQ(run.figures.at("tmove_bw_max_mhz"), held.figures.at("tmove_bw_max_mhz"));
}

TEST(MoveFigures, NoPairWithinItsRowsGivesNoBandwidth)
{
    // every held band at 0.8: no target within the rows
    std::vector<std::pair<std::string, std::string>> edits;
    std::istringstream in(text_of(cases + "move_hot.txt"));
    for (std::string line; std::getline(in, line);)
        if (line.rfind("osc ", 0) == 0) {
            std::istringstream fields(line);
            std::string record, band, vctrl;
            double f = 0;
            fields >> record >> band >> vctrl >> f;
            edits.push_back({line, "osc " + band + " " + vctrl + " " + std::to_string(0.8 * f)});
        }
    MoveRun run = run_move("move_slow", standard(far_variant("move_slow", edits)));
    ASSERT_EQ(run.status, 0) << run.log;
    EXPECT_EQ(run.figures.count("tmove_bw_min_mhz"), 0u);
    EXPECT_EQ(run.figures.count("tmove_bw_max_mhz"), 0u);
    EXPECT_EQ(run.figures.count("tmove_pm_min_deg"), 0u);
    EXPECT_EQ(run.figures.at("tmove_lost"), 4);
    EXPECT_LT(run.figures.at("tmove_reach_mv"), 0);
}

TEST(MoveFigures, AMissingOrGarbledInputFails)
{
    expect_failure(run_move("move_no_far", "--params " + cases + "move_cold.txt --netlist " + root + "/spice/lpf.sp"),
                   "option --far missing");
    expect_failure(run_move("move_no_band", standard(far_variant("move_no_band", {{"osc 13 ", ""}}))),
                   "no 'osc' rows for held band 13");
    expect_failure(run_move("move_short_band", standard(far_variant("move_short_band", {{"osc 13 0.1", ""}, {"osc 13 0.2", ""}}))),
                   "not the pump's window");
    expect_failure(run_move("move_garbled", standard(far_variant("move_garbled",
                                                                 {{"osc 13 0.350", "osc 13 0.350 3.3e9x"}}))),
                   "record 'osc': '3.3e9x' is not a number");
    expect_failure(run_move("move_same_temp", standard(far_variant("move_same_temp", {{"temp_c", "temp_c -40"}}))),
                   "not the other end");
    expect_failure(run_move("move_other_supply", standard(far_variant("move_other_supply",
                                                                      {{"vdd_v", "vdd_v 0.665"}}))),
                   "vdd_v");
    expect_failure(run_move("move_no_pump", standard(far_variant("move_no_pump", {{"pump ", ""}}))),
                   "no 'pump' rows");
    // the near file at 25 C is no end of the range
    expect_failure(run_move("move_near_25", "--params " + cases + "model_tt.txt --far " + cases +
                                                "move_hot.txt --netlist " + root + "/spice/lpf.sp"),
                   "not an end of the range");
    // a near band without its pushing: its reach is not known
    std::string near = text_of(cases + "move_cold.txt"), kept;
    std::istringstream in(near);
    for (std::string line; std::getline(in, line);)
        if (line.rfind("push 13 ", 0) != 0)
            kept += line + "\n";
    std::ofstream(out + "/move_cold_no_push.txt") << kept;
    expect_failure(run_move("move_no_push", "--params " + out + "/move_cold_no_push.txt --far " + cases +
                                                "move_hot.txt --netlist " + root + "/spice/lpf.sp"),
                   "no 'push' rows for band 13");
}
