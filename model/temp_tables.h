#pragma once

#include <map>
#include <string>

namespace pll {

// one oscillator bench band table (rtl/trim/CORNER_TEMP.csv): '#' comment lines, one of them '# vdd_v V', then
// the header band,vctrl,f_ghz and its rows (measure::read_table); f at VMID = V / 2 by band, from the rows within
// 50 uV of it. A missing file, a garbled row, no or a second vdd_v, a band twice at VMID fail
struct BandMid {
    std::string path;
    double vdd = 0;
    std::map<int, double> f;  // GHz by band
    double at(int band) const;  // a band without a VMID row fails
};
BandMid read_band_mid(const std::string& path);

// the tt tables at -40, 25 and 125 C in one folder: tt_-40.csv, tt_25.csv, tt_125.csv
struct TempTables {
    BandMid cold, room, hot;
};
TempTables read_temp_tables(const std::string& dir);

// a band's ring at each end of the range against 25 C: f_end(VMID) / f_25(VMID)
struct TempScale {
    int band = 0;
    double cold = 0, hot = 0;
};
TempScale temp_scale(const TempTables& tables, int band);

}
