#include "logic_port.h"

#include "Vpll_logic.h"
#include "verilated.h"

namespace pll {

namespace {

class VerilatedLogic : public LogicPort {
public:
    VerilatedLogic() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vpll_logic>(context_.get()))
    {
    }

    ~VerilatedLogic() override { top_->final(); }

    LogicOut eval(const LogicPins& pins) override
    {
        top_->ref_clk = pins.ref_clk;
        top_->fb_clk = pins.fb_clk;
        top_->rst_n = pins.rst_n;
        top_->en = pins.en;
        top_->perr = pins.perr;
        top_->sel = pins.sel;
        top_->we = pins.we;
        top_->addr = pins.addr & 7;
        top_->wdata = pins.wdata & 255;
        top_->eval();

        LogicOut out;
        out.rdata = top_->rdata;
        out.bias_en = top_->bias_en;
        out.fast = top_->fast;
        out.hold = top_->hold;
        out.preset = top_->preset;
        out.div_rstb = top_->div_rstb;
        out.outen = top_->outen;
        out.band = top_->band;
        out.trim = top_->trim;
        out.mdiv = top_->mdiv;
        out.lock = top_->lock;
        out.lol = top_->lol;
        out.cal_fail = top_->cal_fail;
        return out;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_logic> top_;
};

}

std::unique_ptr<LogicPort> make_logic()
{
    return std::make_unique<VerilatedLogic>();
}

}
