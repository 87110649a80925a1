# Sigwren

Sigwren is the 5 GHz transmit clock of a 10 Gb/s half-rate serial-link transmitter on the ASAP7 predictive
7 nm PDK, at 0.7 V ±5% from -40 to 125 °C. It multiplies a 312.5 MHz reference by 15, 16 or 17 with a
voltage-mode Type-I PLL. The PFD's UP output drives a rail-to-rail PWM driver into a single-pole RC filter,
and a sample-and-hold clocked by the reference passes one sample a cycle to the held node that tunes the
oscillator. The oscillator therefore sees a held voltage rather than the PWM ripple, so the reference spur
falls without narrowing the loop. The ring is a single-ended three-stage inverter ring, starved on both
rails by the V-to-I converter and banded by switched capacitors. A TSPC 2/3 prescaler and a transistor-level
swallow counter divide it, and a self-correcting Johnson counter hands the divided clock's count to the
calibration logic. The logic calibrates the loop from reset, watches for loss of lock, and steps the band
toward the centre when the window comparators see the held voltage drift past vmid ± 0.09·VDD.

```
              ┌────────┐ vmid ─► filter
              │ ladder │ vref ─► sampler, vtoi
              └────────┘ vlo, vhi ─► sampler

          ┌─────┐ up ┌─────┐ vpwm ┌────────┐ vrc ┌─────────┐ vhold ┌──────┐ vn, vp ┌──────┐ ring_out ┌────────┐ clk_p
  ref ───►│ pfd ├───►│ pwm ├─────►│ filter ├────►│ sampler ├───┬──►│ vtoi ├───────►│ ring ├─────────►│ buffer ├─► clk_n
      ┌──►└──┬──┘    └──▲──┘      └───▲────┘     └────▲────┘   │   └──▲───┘        └──▲─┬─┘          └────────┘
      │ fdiv │ early    │ loop_en     │ vmid          │ ref    │      │ vref, ibias,  │ │ ring_tap
      │      ▼          │             │               │ sel_*  │      │ trim, bias_en │ │
      │                                               │ loop_en│   ┌──┴───┐      band │ │
      │                                                        │   │ bias │◄─ bias_en   │
      │                                                        │   └──────┘             │
      │                                                        │   ┌────────┐           │
      │                                                        └──►│ window ├─► above   │
      │                                                     ref ──►│        ├─► below   │
      │                                                            └────────┘           │
      │  ┌─────────┐ prescaled ┌───────────┐                                            │
      ├──┤ swallow │◄──────────┤ prescaler │◄────────────────────────────────────────────┘
      │  │         ├─── mc ───►│           │
      │  └────▲────┘           └───────────┘
      │       │ ratio, cal, rst
      │  ┌─────────┐
      └─►│ johnson ├─► phase[4:0]
         └─────────┘

  calibration logic (rtl/sigwren_logic.sv), clocked by ref
    in:   early (pfd), above and below (window), phase[4:0] (johnson)
    out:  band (ring), trim and bias_en (vtoi), bias_en (bias), loop_en (pwm, sampler),
          sel_lo, sel_mid and sel_hi (sampler), ratio, cal and rst (swallow)
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file, and `spice/sigwren.sp`
connects them. The logic is synthesisable SystemVerilog on the reference clock and goes through the stock
ASAP7 OpenROAD flow (`flow/`). The Python loop model (`model/`) runs the analog part edge by edge around a
cycle-exact twin of the logic and gives bandwidth, peaking and the phase-step response from the blocks'
transistor measurements at the same corner.

## Pins

The pins are those of the `sigwren` subcircuit. Digital pins swing between vss and vdd.

| Pin | Direction | Function |
|---|---|---|
| ref | in | 312.5 MHz reference clock |
| clk_p, clk_n | out | complementary transmit clock, 20 fF load each |
| fdiv | out | divided clock, one rising edge per N output cycles |
| phase0 to phase4 | out | Johnson count of fdiv |
| early | out | the divided clock's edge came before the reference edge |
| above, below | out | held voltage over vmid + 0.09·VDD or under vmid - 0.09·VDD at the last reference edge |
| band0 to band4 | in | band code, 31 is the fastest band |
| trim0 to trim4 | in | V-to-I gain scale, 16 is mid-scale |
| ratio0, ratio1 | in | divide ratio: 00 gives N = 15, 01 gives 16, 10 gives 17 (ratio1, ratio0) |
| cal | in | divides by 4 for the frequency count |
| rst | in | holds the divider in reset |
| bias_en | in | enables the bias mirror and the V-to-I converter |
| loop_en | in | enables the PWM driver and the sampler |
| sel_lo, sel_mid, sel_hi | in | preset the held node to vlo, vref or vhi |
| vdd, vss | supply | 0.7 V ±5% |

## Hook-up of the calibration logic

Every analog control pin is driven by a flop of `sigwren_logic` on the reference clock. The register bus,
the reset and the status outputs go to the host.

| Logic port | Analog net | Direction at the logic |
|---|---|---|
| clk | ref | in |
| phase[4:0] | phase4 to phase0 | in, through two synchroniser flops |
| early | early | in |
| above, below | above, below | in, through two synchroniser flops |
| band[4:0] | band4 to band0 | out |
| trim[4:0] | trim4 to trim0 | out |
| ratio[1:0] | ratio1, ratio0 | out |
| cal | cal | out |
| div_rst | rst | out |
| bias_en | bias_en | out |
| loop_en | loop_en | out |
| sel_lo, sel_mid, sel_hi | sel_lo, sel_mid, sel_hi | out |
| rst_n | none (host) | in |
| addr, wdata, we, rdata | none (host) | register bus |
| lock, lost, cal_fail, state[3:0] | none (host) | out |

The registers and their timing are in the datasheet (Registers).

## The first hour

Set up, run the tests, and read the model on a committed corner record. None of these needs a long run.
The times are wall times, each measured once on the build machine with all 8 cores and again under
`taskset -c 0,1`. Each command runs on one core, so the two columns differ only by the machine's other load.

| Command | What it shows | 8 cores | 2 cores |
|---|---|---|---|
| `make setup` | installs the Python packages of `requirements.txt` | 3 s, 20 s on a new machine | 3 s, 21 s on a new machine |
| `make test` | the unit tests of the measurement code, the benches, the model, the logic's twin and the netlists | 54 s | 56 s |
| `make model CORNER=ss` | the model's calibration, bandwidth, peaking, lock time and jitter at ss, on the committed record `tests/cases/blocks_ss.json` | 3 s | 3 s |
| `python3 -m studies.plot_noise tests/cases/blocks_ss.json --out build/phase_noise_ss.png` | phase noise by source at ss, from the same record | 3 s | 3 s |
| `make deck DECK=bias CORNER=tt` | one block deck on transistors: the bias mirror at tt | 8 s | 5 s |

After that, `make blocks CORNER=tt` measures the oscillator path and detector on transistors and runs the
model on them, and `make loop CORNER=tt` closes the loop. Their CPU times are in the verification report
(Run cost).

## Results

The table is written by `make results` from the values of a whole sign-off run. The source says whether a
figure comes from the model on schematic measurements or from the schematic itself; no block is drawn. The
bandwidth and peaking rows hold at that run's count phase, and move with the divider's count phase at reset (the
datasheet, Results). The datasheet (Results) gives every figure that the sign-off does not judge, each with its
run.

<!-- results table: generated by make results (studies/results.py) -->
Figures from the two-core CI run of revision 2214210, the worst of a corner's values where it has several.

| Figure | tt | ss | ff | Limit | Worst margin | Source |
|---|---|---|---|---|---|---|
| Ring range, lowest frequency reached | 2.435 | 1.58 | 3.916 | at most 4.6 GHz | 0.684 | schematic |
| Ring range, highest frequency reached | 8.891 | 5.882 | 13.57 | at least 5.4 GHz | 0.482 | schematic |
| Smallest overlap of adjacent bands | 363.6 | 147.6 | 816.7 | at least 0 MHz | 148 | schematic |
| Integrated random jitter, 1 to 100 MHz |   | 2.825 |   | at most 5 ps | 2.18 | model on schematic measurements |
| Integrated random jitter, stretch (stretch) |   | 2.825 |   | at most 4 ps | 1.18 | model on schematic measurements |
| Reference spur | -54.99 | -59.73 | -56.43 | at most -35 dBc | 20 | schematic, transistor hold run |
| Closed-loop bandwidth, lower limit | 14.9 | 12.71 | 15.89 | at least 8 MHz | 4.71 | model on schematic measurements |
| Closed-loop bandwidth, upper limit | 16.58 | 13.29 | 16.63 | at most 25 MHz | 8.37 | model on schematic measurements |
| Closed-loop peaking | 0.2862 | 0.3843 | 0 | at most 2 dB | 1.62 | model on schematic measurements |
| Lock time from reset, band search and gain trim included | 1.786 | 1.786 | 1.786 | at most 2 us | 0.214 | model on schematic measurements |
| Output duty cycle, lowest sample |   | 48 |   | at least 47 % | 0.996 | schematic, 30 mismatch seeds |
| Output duty cycle, highest sample |   | 51.57 |   | at most 53 % | 1.43 | schematic, 30 mismatch seeds |
| Power, locked | 3.318 |   |   | at most 12.5 mW | 9.18 | schematic, transistor hold run |
| Transistor loop locks, typical corner | 1 |   |   | at least 1 | 0 | schematic, settling run and both transistor runs |
| Transistor loop locks, every corner | 1 | 1 | 1 | at least 1 | 0 | schematic, settling run and both transistor runs |
| Model against transistors, phase-step response | 3.261 | 1.724 | 2.94 | at most 20 % | 16.7 | model against the schematic step run |
| Logic bench failures | 0 |   |   | at most 0 | 0 | RTL in Icarus |
| Unknown outputs after reset | 0 |   |   | at most 0 | 0 | RTL in Icarus |
| Worst slack, slow corner | 0.0542 |   |   | at least 0 ns | 0.0542 | routed logic, OpenROAD |
| Worst slack, fast corner | 0.0152 |   |   | at least 0 ns | 0.0152 | routed logic, OpenROAD |
| Routing violations | 0 |   |   | at most 0 | 0 | routed logic, OpenROAD |
| Share of the step from the held node to vrc that one sample takes | 0.8137 | 0.8339 | 0.8027 | at least 0.7 | 0.103 | schematic |
| Closed-loop bandwidth at the drift taps, lowest over N at the calibrated trim | 14.44 | 11.27 | 13.21 | at least 8 MHz | 3.27 | model on schematic measurements |
| Closed-loop bandwidth at the drift taps, highest over N at the calibrated trim | 16.92 | 13.61 | 17.61 | at most 25 MHz | 7.39 | model on schematic measurements |
| Closed-loop peaking at the drift taps, highest over N at the calibrated trim | 0.5213 | 0.5204 | 0.0001983 | at most 2 dB | 1.48 | model on schematic measurements |
| Closed-loop bandwidth at vlo and vhi, lowest over N at the calibrated trim | 13.94 | 9.296 | 9.882 | at least 8 MHz | 1.3 | model on schematic measurements |
| Closed-loop bandwidth at vlo and vhi, highest over N at the calibrated trim | 17.31 | 14.23 | 16.45 | at most 25 MHz | 7.69 | model on schematic measurements |
| Closed-loop peaking at vlo and vhi, highest over N at the calibrated trim | 0.7696 | 0.8117 | 0 | at most 2 dB | 1.19 | model on schematic measurements |
| Band 0 at vlo and trim 16 on the fastest of 16 mismatch seeds (25 mV/sqrt(nfin)) |   |   | 4.3 | at most 4.6875 GHz | 0.388 | schematic, 16 mismatch seeds |
| Band 31 at vhi and trim 16 on the slowest of 16 mismatch seeds (25 mV/sqrt(nfin)) |   | 5.778 |   | at least 5.3125 GHz | 0.466 | schematic, 16 mismatch seeds |
| Lock held from one extreme of temperature and supply to the opposite, with band steps | 1 |   |   | at least 1 | 0 | model on schematic records |
| Power at tt with the routed logic, goal (stretch) | 3.529 |   |   | at most 2.5 mW | -1.03 | schematic, transistor hold run, and routed logic from make logic-power |
| Integrated random jitter, 1 to 100 MHz, goal (stretch) |   | 2.825 |   | at most 2.5 ps | -0.325 | model on schematic measurements |
<!-- end of results table -->

## Running it

| Command | What it does |
|---|---|
| `bash .ci/run` | installs what the project uses, runs the tests and the whole sign-off (`make check`), and prints its wall time |
| `make check` | the test command: `make test`, then `signoff run signoff/sigwren.toml` |
| `make loop CORNER=tt` | the blocks measurements, the settling run and the two transistor runs at one corner |
| `make blocks CORNER=ss` | the blocks bench (band table, tuning curve, detector) and the model's figures at one corner |
| `make reach CORNER=ff` | the end bands of the band table on 16 mismatch seeds at one corner |
| `make logic` | the logic's cocotb bench on Icarus and its reset test |
| `make model CORNER=ss` | the model alone, on the last blocks run at that corner or on the committed record |
| `make deck DECK=ring CORNER=ss` | one block deck (`decks/`) at one corner |
| `make tables` | reruns the blocks bench at tt, ss and ff and writes the logic bench's records, `tests/cases/blocks_CORNER.json` |
| `make drift-tables` | the transistor records of the four extremes of temperature and supply, `tests/cases/drift_*.json` |
| `make drift` | the drift cases on the model from those records, with and without band steps |
| `make crossings` | every block deck and the blocks bench at the four crossings of the specification's ranges |
| `make window-offset CORNER=tt` | the window comparators' trip points over 16 mismatch seeds, into `tests/cases/window_offset.json` |
| `make band-step` | one band step of the closed transistor loop at ss |
| `make noise-check` | the noise view against FM tones injected on transistors at ss |
| `make wireload` | every bench at tt, ss and ff with every wire load doubled, beside the last sign-off run |
| `make results` | the results tables of the README and the datasheet from the last sign-off run |
| `make plots CORNER=tt`, `make drift-plots`, `make noise-plot` | the tuning and lock plots of the last loop run, the drift plots, and phase noise by source at ss |
| `make -f flow/Makefile` | the logic through the stock ASAP7 OpenROAD flow into `build/flow` |

The tree is kept by kind. `spice/` holds the blocks, `rtl/` the logic, `model/` the loop model and `flow/`
the logic's flow. `decks/` holds the ngspice block decks, `benches/` the benches that the sign-off runs,
`measure/` the measurement code that they share, and `studies/` the longer runs and reports outside CI.
`tests/` holds the unit tests in folders of the same names, the logic's cocotb bench, the records that the
tests read (`tests/cases/`) and the planted faults (`tests/faults/`).

## Sign-off

The project needs the `signoff` command, which is installed on the build machine. `signoff run
signoff/sigwren.toml` runs every bench at tt, ss and ff and judges each figure against the limits in
`signoff/sigwren.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Every
row and part not met or not built yet is listed in `signoff/pending` with its reason, and CI prints that
list.

## Known limitations

No analog block is drawn, so every transistor figure is from the schematic, with junction areas from one
per-fin rule and BSIM-CMG's default junction coefficients. A whole-transistor run long enough for the logic's
lock detector took 3055 to 3242 s of CPU a corner in the sign-off run of revision 2787456 (Loop bench over
its CPU budget), over the 30 minutes allowed, so the loop bench settles the loop on a behavioural ring and
divider fitted to the corner's own tuning runs and then runs the whole transistor loop for ten reference
cycles twice from that lock point (Testbenches, Loop bench). One calibration holds only near its own
temperature and supply, so drift is followed by band steps, and those are taken only while CTRL's
step-enable bit is set because each moves the transmit clock by several UI. On two cores the CI run of
revision 2214210 took 6191 s, over the 90 minutes allowed (the verification report, Run cost). The open items of
`signoff/pending` are described in the verification report (Open items).

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | the reference manual: design, corners, pins, hook-up, registers, operation, results and plots |
| `doc/verification.rst` | the verification report: faults, crossings, doubled wire loads, drift, mismatch runs, noise check and run cost |
| `doc/design/` | one design document a block or topic, with its sizing and measured figures |
| `doc/design_review.rst` | the review findings, each with the test or run that covers it |
| `doc/reports/` | generated reports: the results table, the crossings and the doubled wire loads |
| `doc/notes/` | design failures met on the way, one short note each with its cause and fix |
