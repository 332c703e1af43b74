#include "logic_port.h"

#include <stdexcept>

namespace pll {

std::unique_ptr<LogicPort> make_logic()
{
    throw std::runtime_error("this build has no Verilated logic (target pll_logic_vl was not found)");
}

}
