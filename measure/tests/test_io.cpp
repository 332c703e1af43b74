#include <gtest/gtest.h>

#include <cstdio>
#include <fstream>

#include "common.hpp"
#include "io.hpp"

using namespace measure;

TEST(Wrdata, GoodFileReads) {
    Wave w = read_wrdata(case_file("good_loop.txt"), {"ref", "fb"});
    ASSERT_EQ(w.time.size(), 4u);
    EXPECT_DOUBLE_EQ(w.time.back(), 3e-9);
    EXPECT_DOUBLE_EQ(w["fb"][1], 0.7);
    EXPECT_DOUBLE_EQ(w["ref"][2], 0.0);
    EXPECT_ERROR_WITH(w["vctrl"], "no column 'vctrl'");
}

TEST(Wrdata, GarbledFileFails) {
    EXPECT_ERROR_WITH(read_wrdata(case_file("garbled_loop.txt"), {"ref", "fb"}), "garbled_loop.txt:3: not a number: 'zz'");
}

TEST(Wrdata, NanFails) {
    EXPECT_ERROR_WITH(read_wrdata(case_file("nan_loop.txt"), {"ref", "fb"}), "nan_loop.txt:2: value is nan or inf");
}

TEST(Wrdata, MissingFileFails) {
    EXPECT_ERROR_WITH(read_wrdata(case_file("no_such_file.txt"), {"ref", "fb"}), "no_such_file.txt: cannot open");
}

TEST(Wrdata, WrongColumnsFail) {
    EXPECT_ERROR_WITH(read_wrdata(case_file("good_loop.txt"), {"ref", "fb", "vctrl"}),
                      "good_loop.txt:1: 4 columns, expected 6");
    EXPECT_ERROR_WITH(read_wrdata(case_file("garbled_loop.txt"), {"ref"}), "garbled_loop.txt:1: 4 columns, expected 2");
}

TEST(Wrdata, EmptyOrOneRowFails) {
    EXPECT_ERROR_WITH(read_wrdata(case_file("empty.txt"), {"ref", "fb"}), "empty.txt: empty");
    EXPECT_ERROR_WITH(read_wrdata(case_file("one_row_loop.txt"), {"ref", "fb"}), "only one data row");
}

TEST(Wrdata, TimeNotRisingFails) {
    EXPECT_ERROR_WITH(read_wrdata(case_file("backwards_loop.txt"), {"ref", "fb"}),
                      "backwards_loop.txt:3: time does not increase");
}

TEST(Table, GoodCsvReads) {
    Table t = read_table(case_file("vco_bands.csv"), {"band", "mid"});
    ASSERT_EQ(t.rows(), 3u);
    EXPECT_DOUBLE_EQ(t["mid"][1], 3.9);
    EXPECT_DOUBLE_EQ(t["high"][2], 3.7);
}

TEST(Table, GarbledCsvFails) {
    EXPECT_ERROR_WITH(read_table(case_file("vco_mid_empty_field.csv")), "vco_mid_empty_field.csv:3: empty field");
    EXPECT_ERROR_WITH(read_table(case_file("vco_mid_text.csv")), "vco_mid_text.csv:3: not a number: 'abc'");
    EXPECT_ERROR_WITH(read_table(case_file("vco_mid_wide_row.csv")), "vco_mid_wide_row.csv:3: 3 columns, expected 2");
    EXPECT_ERROR_WITH(read_table(case_file("vco_mid_header_only.csv")), "vco_mid_header_only.csv: empty");
    EXPECT_ERROR_WITH(read_table(case_file("empty.txt")), "empty.txt: empty");
    EXPECT_ERROR_WITH(read_table(case_file("no_such_file.csv")), "no_such_file.csv: cannot open");
    EXPECT_ERROR_WITH(read_table(case_file("vco_bands.csv"), {"band", "vctrl"}), "no column 'vctrl'");
}

TEST(Table, HeaderOptionalReadsBlankSeparatedRows) {
    // rows as the model writes them: k ref_edge_s phase_error_s
    Table t = read_table(case_file("good_loop.txt"), {}, true);
    EXPECT_EQ(t.rows(), 4u);
    EXPECT_DOUBLE_EQ(t.columns[1][1], 0.7);
    EXPECT_ERROR_WITH(read_table(case_file("good_loop.txt")), "expected a header line");
}

TEST(Table, WrittenCsvReadsBackExactly) {
    std::string path = ::testing::TempDir() + "/measure_roundtrip.csv";
    Vec a{0.1, 1.0 / 3.0, -2e-12}, b{1, 2, 3};
    write_csv(path, {"a", "b"}, {a, b});
    Table t = read_table(path, {"a", "b"});
    for (std::size_t k = 0; k < a.size(); ++k) EXPECT_EQ(t["a"][k], a[k]);
    std::remove(path.c_str());
}
