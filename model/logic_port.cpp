#include "logic_port.h"

namespace pll {

bool LogicOut::operator==(const LogicOut& o) const
{
    return rdata == o.rdata && bias_en == o.bias_en && fast == o.fast && hold == o.hold && preset == o.preset &&
           div_rstb == o.div_rstb && outen == o.outen && band == o.band && trim == o.trim && mdiv == o.mdiv &&
           lock == o.lock && lol == o.lol && cal_fail == o.cal_fail;
}

}
