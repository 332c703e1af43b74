#include "pump.h"

#include <algorithm>

namespace pll {

PumpGain pump_at(const Params& params, int trim)
{
    std::vector<PumpRow> rows = params.pump;
    if (rows.empty())
        throw InputError(params.source + ": no 'pump' rows");
    std::sort(rows.begin(), rows.end(), [](const PumpRow& a, const PumpRow& b) { return a.trim < b.trim; });
    if (trim < rows.front().trim || trim > rows.back().trim)
        throw InputError(params.source + ": trim " + std::to_string(trim) + " lies outside the measured pump rows (" +
                         std::to_string(rows.front().trim) + " to " + std::to_string(rows.back().trim) + ")");
    for (size_t k = 0; k < rows.size(); ++k) {
        if (rows[k].trim == trim)
            return {rows[k].up_slope, rows[k].dn_slope, rows[k].offset};
        if (rows[k].trim > trim) {
            const PumpRow& a = rows[k - 1];
            const PumpRow& b = rows[k];
            double share = double(trim - a.trim) / (b.trim - a.trim);
            auto mix = [share](double x, double y) { return x + share * (y - x); };
            return {mix(a.up_slope, b.up_slope), mix(a.dn_slope, b.dn_slope), mix(a.offset, b.offset)};
        }
    }
    throw InputError("pump interpolation");
}

}
