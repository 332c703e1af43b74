#pragma once

#include <memory>

namespace pll {

struct LogicPins {
    bool ref_clk = false;
    bool fb_clk = false;
    bool rst_n = false;
    bool en = true;
    bool perr = false;
    bool sel = false;
    bool we = false;
    int addr = 0;
    int wdata = 0;
};

struct LogicOut {
    int rdata = 0;
    bool bias_en = false;
    bool fast = false;  // the bias block's filter bypass, high through BIAS
    bool hold = true;
    bool preset = false;
    bool div_rstb = false;
    bool outen = false;
    int band = 0;
    int trim = 0;
    int mdiv = 1;
    bool lock = false;
    bool lol = false;
    bool cal_fail = false;

    bool operator==(const LogicOut& other) const;
    bool operator!=(const LogicOut& other) const { return !(*this == other); }
};

class LogicPort {
public:
    virtual ~LogicPort() = default;
    virtual LogicOut eval(const LogicPins& pins) = 0;
};

// the Verilated pll_logic; throws where the model was built without it
std::unique_ptr<LogicPort> make_logic();

}
