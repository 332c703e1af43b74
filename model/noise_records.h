#pragma once

#include "isf.hpp"

#include <string>
#include <vector>

namespace pll {

// the ring's impulse sensitivity at one output node: phase shift per unit of kicked charge (gamma / q_max)
struct IsfRow {
    double phase;        // cycles after a rising zero crossing of OUTP - OUTN
    double sensitivity;  // rad/C
};

// a noise source's density (A^2/Hz) at 10 kHz, 100 kHz, 1 MHz, 10 MHz and 100 MHz (measure::noise_decades),
// each positive
using DecadeTable = measure::DecadeDensity;

// one stage's short-circuit noise current into that node with its devices held at the oscillation's levels at a
// phase: the stage's own devices and the rest (the bias block, through VBN), each at the decades
struct RingNoiseRow {
    double phase;
    DecadeTable stage, bias;
};

// records 'ring_point BAND VCTRL F0', 'isf PHASE S', 'ring_noise PHASE S1..S5 B1..B5' and 'cp_noise TRIM C1..C5'
// (the pump's output noise with both switches on); all or none of them
struct NoiseRecords {
    int band = -1;
    double vctrl = 0, f0 = 0;
    std::vector<IsfRow> isf;
    std::vector<RingNoiseRow> ring;
    int cp_trim = -1;
    DecadeTable cp{};
    bool present() const { return f0 > 0; }
};

bool is_noise_record(const std::string& record);
void read_noise_record(NoiseRecords& records, const std::vector<std::string>& fields, const std::string& source,
                       int line);
// after the last line: none of the records, or every one of them with rows enough
void check_noise_records(NoiseRecords& records, const std::string& source, int line);

}
