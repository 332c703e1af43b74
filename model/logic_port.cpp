#include "logic_port.h"

#include <sstream>

namespace pll {

bool LogicOut::operator==(const LogicOut& o) const
{
    return rdata == o.rdata && bias_en == o.bias_en && hold == o.hold && preset == o.preset &&
           div_rstb == o.div_rstb && outen == o.outen && band == o.band && trim == o.trim && mdiv == o.mdiv &&
           lock == o.lock && lol == o.lol && cal_fail == o.cal_fail;
}

std::string LogicOut::text() const
{
    std::ostringstream out;
    out << "bias_en " << bias_en << " hold " << hold << " preset " << preset << " div_rstb " << div_rstb
        << " outen " << outen << " band " << band << " trim " << trim << " mdiv " << mdiv << " lock " << lock
        << " lol " << lol << " cal_fail " << cal_fail;
    return out.str();
}

}
