# LEPSA

LEPSA is a 16 Gb/s NRZ receiver slice for the host-facing electrical input of a pluggable module's
retimer, in the ASAP7 FinFET kit at 0.7 V. It takes the signal from the pads to two 8-bit words at
2 GHz. The equaliser is a two-stage CTLE whose boost is adapted by spectral balancing: the equalised
signal passes through two first-order low-pass filters (192 MHz and 3.84 GHz), and a clocked squaring
power comparator asks for more or less boost until the ratio of the filtered powers meets a target
of 6.8. Four StrongARM slicers sample data and edges at half rate on clocks from a phase
interpolator. The design is pre-layout, on the kit's predictive models.

```
 TX model + board channel (8 or 16 dB at 8 GHz)
        |
 padp/padn -- term (100 ohm, 4-bit trim, 200 fF pad and ESD per pin)
        |
     ctle1 -> ctle2 -> xp/xn --+--> lpf1 (192 MHz, x2.3) --+
        ^        ^             +--> lpf2 (3.84 GHz, x1.3) -+--> powcmp --> pcmp_up
        boost_therm[14:0]      |
                               +--> slicers d0 (ck0), e0 (ck90), d1 (ck180), e1 (ck270)
                                        |
   bench I/Q 8 GHz --> pi (I, Q) --> clkbuf (ck0..ck270, divider to ck4g, clk2g)
                                        |
                          deser data 1:8, deser edge 1:8 --> word_d[7:0], word_e[7:0] at 2 GHz
```

Each block is one hand-written ngspice subcircuit in `circuits/`, and `circuits/lane.sp` wires them
into the slice. `bias` holds every tail current at a constant I x R, so the loads' drops track the
+-15 % resistor spread. The logic, the link model and the calibrations come next and are not built
yet (see `signoff/pending`).

## Results

Every figure below comes from the transistor schematics with estimated wire loads (no layout exists),
at the typical corner unless the row says otherwise, from one `signoff run signoff/lepsa.toml` of
commit f23543e in a clean clone through `.ci/run` on 2026-12-20. Its table is
`build/signoff/lepsa/spec/table.md` after a run.

| figure | specification | typical | slow | fast | bench |
|---|---|---|---|---|---|
| PRBS7 errors through the 16 dB channel | 0, at least 127 bits | 0 of 144 | 0 of 144 | no figure (ngspice stopped at 1.90 ns) | lane |
| eye height at xp/xn | at least 90 mV at slow | 184 mV | 175 mV | no figure | lane |
| eye width at xp/xn | at least 0.4 UI at slow | 0.78 UI | 0.76 UI | no figure | lane |
| energy of the analog lane | at most 1.1 pJ/bit at typical | 0.45 pJ/bit | 0.35 pJ/bit | no figure | lane |
| differential return loss, 100 MHz to 8 GHz | at least 10 dB | 11.2 dB | 9.5 dB (trim held at code 8) | 12.5 dB | rl |
| CTLE peaking at 8 GHz, lowest code | at most 4 dB | -0.7 dB | -0.7 dB | -0.6 dB | ctle |
| CTLE peaking at 8 GHz, highest code | at least 12 dB | 25.3 dB | 24.4 dB | 23.4 dB | ctle |
| slicer offset, \|mean\| + 3 sigma, 40 seeds | at most 35 mV | 13.9 mV | 15.0 mV | 13.4 mV | slicer |
| PI step, 64 codes with the wrap, 2 mismatch seeds | at most 4 ps, no reversal | 3.07 ps, 0 | 2.75 ps, 0 | 3.66 ps, 0 | pi |
| channel loss at 8 GHz, long and short | 16.0 to 16.4 dB, 8.0 to 8.4 dB | 16.16 dB, 8.18 dB | | | channel |
| balancing filters, worst corner error at the trim code nearest nominal | at most 3 % | 1.15 % | 1.69 % | 2.45 % | lpf |
| balancing filters, gain ratio (2.3 : 1.3) | 1.752 to 1.788 | 1.769 | 1.769 | 1.668 | lpf |
| power comparator, flip ratio error over codes 34 to 102 | at most 5 % | 2.1 % | | | powcmp |
| comparator votes for more boost, 16 dB channel, ratio 6.8 | code 0: at least 0.6, code 15: at most 0.4 | 3 of 3, 0 of 3 | | | balance |

The lane runs 208 UI of PRBS7 with fixed codes (boost 9, PI 8, both trims at code 8, from the sweep
in `doc/runs/lane_sweep.rst`) and counts the 144 bits of the words read after 4 ns. A run this short
shows no low error rate, and ngspice's devices make no noise in a transient. Energy is the slice's
supply current over the counted words, block by block, times vdd, over 16 Gb/s. The lane cost
1059 CPU seconds at typical (about 5 s per simulated bit), and the whole CI run took 28.9 minutes
of wall time and 166 CPU-minutes on 8 cores (29.7 and 178 in a second clean-clone run of commit
42129bc, with the same figures), so a 2-core machine would need about 85 to 90 minutes.

## Spectral balancing

The comparator integrates the squared outputs of both filters over a window of two PRBS7 periods in
the bench (127 clk2g cycles in the design) after an auto-zero of 8 ns, and asks for more boost while
P2 stays below 6.8 P1. A linear study of the front end per boost code (`make balance-study`, ideal
filters, doc/runs/balance_study.rst and doc/plots/balance.png) puts the balance point at these codes:

| channel | typical | slow | fast |
|---|---|---|---|
| 16 dB | 9.35 | 7.92 | 11.74 |
| 8 dB | 5.85 | 4.69 | 7.84 |

On transistors, bench `balance` runs the 16 dB channel into term, both CTLE stages, both filters and
the comparator at typical: it votes for more boost in every window at code 0 and for less in every
window at code 15. The transistor filters still read P2/P1 5 to 6 % low near the balance point.
The eye plot `doc/plots/eye_tt.png` comes from `make lane` on the same tree, with the same figures.

The figures not met and the parts not built are listed, with their reasons, in `signoff/pending`,
which CI prints. Design failures met on the way are kept in `doc/failures/`, and the plan's review
in `doc/design_review.rst`.

## Running it

The main job runs the transistor lane at typical through the 16 dB channel, prints its errors and
eye, and draws `doc/plots/eye_tt.png` (about 15 minutes on one core):

    make lane

It exits non-zero while the lane's rows that wait for the logic and the model (prbs_adapted,
model_agreement) are open; the errors, eye and energy it prints are the figures.

The tests run the measurement scripts' pytest cases, then `signoff run` on every configuration in
`signoff/`, then print `signoff/pending`:

    make test

Both build the Python environment in `build/venv` from `requirements.txt` when it is missing. CI
runs `.ci/run`, which installs the system packages that the project uses and then calls `make test`.

## Tools

The project needs ngspice with the OSDI BSIM-CMG model, the ASAP7 kit under `$PDK_ROOT`, Python 3
with the packages of `requirements.txt`, and `signoff`, the sign-off command installed on the
machine. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, and it is not a sign-off.

## References

- Continuous-time adaptive equalizers for multi-gigabit communications (master's thesis, University
  of Zaragoza), section 4.1 on spectral balancing, section 4.2.1 on the split-path equaliser with
  partial positive feedback, and section 4.3 on the loop filters and the power comparator. Its
  corners at 1.25 Gb/s (15 MHz and 300 MHz) are scaled by the ratio of bit times to 192 MHz and
  3.84 GHz here.
- Design of an integrated simulation environment for high-speed electrical channels (thesis, Costa
  Rica Institute of Technology), section 2.4 on S-parameter channel models and their cascade, and
  section 3.2 on the impulse response of a channel from its S-parameters, which the channel's
  pulse test follows.
