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
const double jitter_low_hz = 100e3, jitter_high_hz = 125e6;  // the specification's band for random jitter
const int points_per_decade = 100;

// a source's density at `freq` from its decade table (10 kHz to 100 MHz), joined log-log: between the decades
// f_k and f_k+1 = 10 f_k it is the power law through both,
//   S(f) = S_k (f / f_k)^a_k,   a_k = log10(S_k+1 / S_k)
// and above 100 MHz the last segment's power law carries on to the band's top, jitter_high_hz (125 MHz); below
// 10 kHz or above the band's top fails
double joined_density(const DecadeTable& table, double freq);

// a source split for its conversion: the floor is its density at the top decade, 100 MHz, where flicker has died
// away, and stands for its white noise (also near the harmonics of the ring's frequency and of REF, above the
// table); the slow part is the joined density at `freq` less that floor, not below zero
struct FloorAndSlow {
    double floor, slow;  // A^2/Hz
};
FloorAndSlow floor_and_slow(const DecadeTable& table, double freq);

// free-running ring, one-sided phase noise S_phi (rad^2/Hz) at `offset` at the measured point's frequency, with
// w = 2 pi offset, s the sensitivity, the stage's table split into W (floor) and E (slow part at the offset), and
// B the bias table joined at the offset:
//   white  ring_nodes mean(s^2 W) / w^2   (each node's own devices, through the whole ISF)
//   flicker  ring_nodes mean(s sqrt(E))^2 / w^2   (one device's slow noise, its level following the phase: the
//            ISF's dc part)
//   bias  (ring_nodes mean(s sqrt(B)))^2 / w^2   (VBN common to every tail)
// s, W, E and B each linear in phase between their rows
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
    DecadeTable cp{};                // the pump's on-state noise at its current (A^2/Hz), scaled from the measured trim
    double cp_duty = 0;              // the share of a REF period in which it conducts: the reset pulse x fref
    double r_density = 0;            // 4 k T R1, V^2/Hz
    double ref_density = 0;          // S_phi at REF, rad^2/Hz
    double div_density = 0;          // S_phi of FB's edge jitter, rad^2/Hz
};

// the pump's effective noise current into the filter at f (A^2/Hz): its floor gated by the duty d, so x d, and its
// slow part, which the gating samples as a whole, x d^2
double pump_density(const NoiseSetup& setup, double freq);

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
