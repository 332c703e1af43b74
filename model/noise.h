#pragma once

#include "linear_loop.h"
#include "noise_records.h"

#include <array>
#include <complex>
#include <functional>
#include <string>

namespace pll {

struct Design;

const int ring_nodes = 8;                  // four stages, two outputs each
const double ref_floor_dbc_hz = -150;      // the reference's input floor, stated
const double edge_jitter_s = 0.1e-12;      // dividers, converter and PFD on FB's edge, rms white, stated
const double jitter_low_hz = 100e3, jitter_high_hz = 125e6;
const int points_per_decade = 100;

// free-running ring, one-sided phase noise S_phi (rad^2/Hz) at `offset` at the measured point's frequency:
//   white  ring_nodes mean(s^2 W) / w^2
//   flicker  ring_nodes mean(s sqrt(F))^2 / f / w^2   (one device's slow noise, its level following the phase)
//   bias  (ring_nodes mean(s sqrt(BW + BF / f)))^2 / w^2   (VBN common to every tail)
// with w = 2 pi offset, s the sensitivity and W, F, BW, BF the noise rows, both linear in phase between rows
struct RingPhaseNoise {
    double white, flicker, bias;
    double total() const { return white + flicker + bias; }
};
RingPhaseNoise ring_phase_noise(const NoiseRecords& records, double offset);

// L(f) in dBc/Hz from one-sided S_phi
double dbc_hz(double s_phi);

using OpenLoop = std::function<std::complex<double>(double)>;

// |transfer|^2 to the output phase at f: the ring through 1 / (1 + L), reference and FB through N L / (1 + L)
double vco_path(const OpenLoop& open, double freq);
double ref_path(const OpenLoop& open, double ratio, double freq);

// the pump's noise current into the filter: 2 pi Kvco Z(f) / (j 2 pi f) / (1 + L), rad^2 per A^2
double pump_path(const LinearLoop& loop, double freq);
// R1's noise voltage in series with it: VCTRL = v / (1 + C2/C1 + j 2 pi f R1 C2), then as the pump, rad^2 per V^2
double resistor_path(const LinearLoop& loop, double freq);

// integral of S df from low to high, trapezoids in ln f on a grid of points_per_decade
double integrate_log(const std::function<double(double)>& density, double low, double high,
                     int per_decade = points_per_decade);

// rms time error of phase variance `variance` (rad^2) at the output frequency
double jitter_of(double variance, double f_out);

enum Source { vco, resistor, pump, reference, divider, source_count };
const std::array<const char*, source_count> source_names = {"vco", "r", "cp", "ref", "div"};

// one ratio's loop with its noise inputs
struct NoiseSetup {
    LinearLoop loop;
    double f_out = 0;
    double ring_scale = 1;           // (f_out / f0)^2 on the measured ring
    NoiseRecords ring;
    double cp_white = 0, cp_flicker = 0;  // the pump's effective noise current: on-state noise x duty (white), x duty^2
    double r_density = 0;            // 4 k T R1, V^2/Hz
    double ref_density = 0;          // S_phi at REF, rad^2/Hz
    double div_density = 0;          // S_phi of FB's edge jitter, rad^2/Hz
};

// output phase noise by source at f, rad^2/Hz one-sided
std::array<double, source_count> output_noise(const NoiseSetup& setup, double freq);

struct Jitter {
    std::array<double, source_count> share{};  // s, each source alone over the band
    double total = 0;                          // s, the sources' variances added
};
Jitter jitter_budget(const NoiseSetup& setup, double low = jitter_low_hz, double high = jitter_high_hz);

// the setup at a ratio's lock: band, trim and VCTRL of its cold start, Kvco the table's slope there; the ring's noise
// scaled from its measured point as (f_out / f0)^2 (a ring whose node capacitance sets its frequency: the
// sensitivity rises with f0); the pump's on-state noise scaled by its current, and gated by the reset pulse
NoiseSetup noise_setup(const Design& design, int ratio, int band, int trim, double vctrl);

// rows 'f_hz,vco,r,cp,ref,div,total,free_ring' of L(f) in dBc/Hz over the band
void write_noise_csv(const NoiseSetup& setup, const std::string& path);

}
