#include "noise_records.h"

#include "params.h"

#include <algorithm>
#include <cmath>

namespace pll {

namespace {

const size_t noise_decade_count = measure::noise_decades.size();

double phase_of(const std::string& field, const std::string& record, const std::string& source, int line)
{
    double phase = record_number(field, record, source, line);
    if (!(phase >= 0 && phase < 1))
        fail_record(source, line, "record '" + record + "': phase " + field + " is not in 0 .. 1 cycles");
    return phase;
}

// the five densities from fields[first]: finite (record_number) and positive, since they are joined log-log
DecadeTable decades(const std::vector<std::string>& fields, size_t first, const std::string& source, int line)
{
    const std::string& record = fields[0];
    DecadeTable table{};
    for (size_t k = 0; k < table.size(); ++k) {
        const std::string& field = fields[first + k];
        double value = record_number(field, record, source, line);
        if (value < 0)
            fail_record(source, line, "record '" + record + "': noise density " + field + " is negative");
        if (!(value > 0))
            fail_record(source, line, "record '" + record + "': noise density " + field +
                                          " is zero (joined log-log, a density must be positive)");
        table[k] = value;
    }
    return table;
}

// a record of the old white + flicker form names the new one
void want_decades(const std::vector<std::string>& fields, size_t count, size_t old_count, const std::string& source,
                  int line)
{
    if (fields.size() == old_count + 1)
        fail_record(source, line, "record '" + fields[0] + "' has " + std::to_string(old_count) +
                                      " fields, the old white + flicker form; it needs " + std::to_string(count) +
                                      ": densities at 10 kHz, 100 kHz, 1 MHz, 10 MHz and 100 MHz");
    want_fields(fields, count, source, line);
}

}

bool is_noise_record(const std::string& record)
{
    return record == "ring_point" || record == "isf" || record == "ring_noise" || record == "cp_noise";
}

void read_noise_record(NoiseRecords& records, const std::vector<std::string>& fields, const std::string& source,
                       int line)
{
    const std::string& record = fields[0];
    auto want = [&](size_t count) { want_fields(fields, count, source, line); };
    if (record == "ring_point") {
        want(3);
        if (records.f0 > 0)
            fail_record(source, line, "record 'ring_point' repeated");
        double band = record_number(fields[1], record, source, line);
        if (band != std::floor(band) || band < 0 || band > 31)
            fail_record(source, line, "record 'ring_point': '" + fields[1] + "' is not a 5-bit code");
        records.band = int(band);
        records.vctrl = record_number(fields[2], record, source, line);
        records.f0 = record_number(fields[3], record, source, line);
        if (!(records.f0 > 0))
            fail_record(source, line, "record 'ring_point': frequency must be positive");
    } else if (record == "isf") {
        want(2);
        IsfRow row{phase_of(fields[1], record, source, line), record_number(fields[2], record, source, line)};
        for (const auto& other : records.isf)
            if (other.phase == row.phase)
                fail_record(source, line, "record 'isf': phase " + fields[1] + " repeated");
        records.isf.push_back(row);
    } else if (record == "ring_noise") {
        want_decades(fields, 1 + 2 * noise_decade_count, 5, source, line);
        RingNoiseRow row{phase_of(fields[1], record, source, line), decades(fields, 2, source, line),
                         decades(fields, 2 + noise_decade_count, source, line)};
        for (const auto& other : records.ring)
            if (other.phase == row.phase)
                fail_record(source, line, "record 'ring_noise': phase " + fields[1] + " repeated");
        records.ring.push_back(row);
    } else if (record == "cp_noise") {
        want_decades(fields, 1 + noise_decade_count, 3, source, line);
        if (records.cp_trim >= 0)
            fail_record(source, line, "record 'cp_noise' repeated");
        double trim = record_number(fields[1], record, source, line);
        if (trim != std::floor(trim) || trim < 0 || trim > 31)
            fail_record(source, line, "record 'cp_noise': '" + fields[1] + "' is not a 5-bit code");
        records.cp_trim = int(trim);
        records.cp = decades(fields, 2, source, line);
    }
}

void check_noise_records(NoiseRecords& records, const std::string& source, int line)
{
    bool any = records.f0 > 0 || !records.isf.empty() || !records.ring.empty() || records.cp_trim >= 0;
    if (!any)
        return;
    if (!(records.f0 > 0))
        fail_record(source, line, "noise records without 'ring_point'");
    if (records.isf.size() < 8)
        fail_record(source, line, "noise records with " + std::to_string(records.isf.size()) + " 'isf' rows, 8 needed");
    if (records.ring.size() < 4)
        fail_record(source, line,
             "noise records with " + std::to_string(records.ring.size()) + " 'ring_noise' rows, 4 needed");
    if (records.cp_trim < 0)
        fail_record(source, line, "noise records without 'cp_noise'");
    std::sort(records.isf.begin(), records.isf.end(), [](const IsfRow& a, const IsfRow& b) { return a.phase < b.phase; });
    std::sort(records.ring.begin(), records.ring.end(),
              [](const RingNoiseRow& a, const RingNoiseRow& b) { return a.phase < b.phase; });
}

}
