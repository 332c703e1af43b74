// the drift cases' ring scales from the oscillator bench's band tables: known answers per band, and the tables
// that must fail
#include "params.h"
#include "temp_tables.h"

#include <gtest/gtest.h>

#include <fstream>
#include <string>

using namespace pll;

namespace {

const std::string known = std::string(PLL_SOURCE_DIR) + "/tests/cases/temp_tables";

// a table written for one test
std::string table_of(const std::string& name, const std::string& text)
{
    std::string path = ::testing::TempDir() + "/" + name;
    std::ofstream(path) << text;
    return path;
}

const std::string head = "# vdd_v 0.7\nband,vctrl,f_ghz\n";

}

TEST(TempTables, ScaleIsEachEndOverRoomAtVmidPerBand)
{
    TempTables tables = read_temp_tables(known);
    EXPECT_EQ(tables.cold.path, known + "/tt_-40.csv");
    EXPECT_EQ(tables.room.path, known + "/tt_25.csv");
    EXPECT_EQ(tables.hot.path, known + "/tt_125.csv");
    // band b: 1 + (b + 2.5) / 100 at -40 C, 1 - (b + 2.5) / 100 at 125 C
    for (int band = 0; band < 4; ++band) {
        TempScale scale = temp_scale(tables, band);
        EXPECT_EQ(scale.band, band);
        EXPECT_NEAR(scale.cold, 1 + (band + 2.5) / 100, 1e-12) << "band " << band;
        EXPECT_NEAR(scale.hot, 1 - (band + 2.5) / 100, 1e-12) << "band " << band;
    }
    EXPECT_THROW(temp_scale(tables, 4), InputError);
}

TEST(TempTables, VmidIsHalfTheTablesOwnSupply)
{
    // at 0.8 V the row at 0.40 V is VMID, not the one at 0.35 V
    BandMid table = read_band_mid(table_of("vdd08.csv", "# vdd_v 0.8\nband,vctrl,f_ghz\n"
                                                        "0,0.35,3.9\n0,0.40,4.2\n0,0.45,4.5\n"
                                                        "1,0.40,3.7\n1,0.80,4.4\n"));
    EXPECT_DOUBLE_EQ(table.vdd, 0.8);
    EXPECT_DOUBLE_EQ(table.at(0), 4.2);
    EXPECT_DOUBLE_EQ(table.at(1), 3.7);
}

TEST(TempTables, MissingOrGarbledTablesFail)
{
    EXPECT_THROW(read_temp_tables(known + "/no_such_folder"), InputError);
    EXPECT_THROW(read_temp_tables(std::string(PLL_SOURCE_DIR) + "/tests/cases/temp_garbled"), InputError);
    EXPECT_THROW(read_band_mid(table_of("text.csv", head + "0,0.35,4.1o0\n")), InputError);
    EXPECT_THROW(read_band_mid(table_of("short.csv", head + "0,0.35\n")), InputError);
    EXPECT_THROW(read_band_mid(table_of("no_header.csv", "# vdd_v 0.7\n0,0.35,4.1\n")), InputError);
    EXPECT_THROW(read_band_mid(table_of("no_vdd.csv", "band,vctrl,f_ghz\n0,0.35,4.1\n")), InputError);
    EXPECT_THROW(read_band_mid(table_of("two_vdd.csv", "# vdd_v 0.7\n# vdd_v 0.8\nband,vctrl,f_ghz\n0,0.35,4.1\n")),
                 InputError);
    EXPECT_THROW(read_band_mid(table_of("vdd_text.csv", "# vdd_v 0.7V\nband,vctrl,f_ghz\n0,0.35,4.1\n")), InputError);
    EXPECT_THROW(read_band_mid(table_of("twice.csv", head + "0,0.35,4.1\n0,0.35001,4.2\n")), InputError);
    EXPECT_THROW(read_band_mid(table_of("half_band.csv", head + "0.5,0.35,4.1\n")), InputError);
    EXPECT_THROW(read_band_mid(table_of("negative.csv", head + "0,0.35,-4.1\n")), InputError);
    EXPECT_THROW(read_band_mid(table_of("no_vmid.csv", head + "0,0.20,3.5\n0,0.50,4.7\n")), InputError);
    // a band without its VMID row fails where it is asked for
    BandMid gap = read_band_mid(table_of("gap.csv", head + "0,0.35,4.1\n1,0.20,3.5\n1,0.50,4.7\n"));
    EXPECT_DOUBLE_EQ(gap.at(0), 4.1);
    EXPECT_THROW(gap.at(1), InputError);
}
