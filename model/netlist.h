#pragma once

#include <string>

namespace pll {

enum class Return { vdd, vss };

struct FilterValues {
    double r1 = 0;
    double c1 = 0;
    double c2 = 0;
    Return ret = Return::vdd;
    std::string source;
};

double spice_number(const std::string& text);

// `.subckt lpf VCTRL VMID PRESET PRESETB VDD VSS`: R1 from VCTRL to the C1 node, C1 and C2 to one supply port;
// besides them only preset gates (VCTRL or the C1 node to VMID, gate PRESET or PRESETB) and wire loads
// (Cw... {cwire} from VCTRL or the C1 node to a supply); any other element or dot line in it fails
FilterValues read_filter(const std::string& path, double rscale, double cscale);
FilterValues parse_filter(const std::string& text, const std::string& source, double rscale, double cscale);

const char* return_name(Return ret);

}
