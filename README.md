# Sigwren

Sigwren is the 5 GHz transmit clock of a 10 Gb/s half-rate serial-link transmitter on the ASAP7 predictive
7 nm PDK, at 0.7 V ±5% from -40 to 125 °C. It multiplies a 312.5 MHz reference by 15, 16 or 17 with a
voltage-mode Type-I PLL. The PFD's UP output drives a rail-to-rail PWM driver into a single-pole RC filter,
and a sample-and-hold clocked by the reference passes one sample a cycle to the held node that tunes the
oscillator. The oscillator therefore sees a held voltage rather than the PWM ripple, so the reference spur
falls without narrowing the loop. The ring is a single-ended three-stage inverter ring, starved on both
rails and banded by switched capacitors, divided by a TSPC 2/3 prescaler and a transistor-level swallow
counter.

```
ref ─►┌─────┐ up ┌─────┐ vpwm ┌────────┐ vrc ┌──────────┐ vhold ┌──────┐ vn,vp ┌──────┐ ring ┌────────┐ clk_p
      │ pfd ├───►│ pwm ├─────►│ filter ├────►│ sampler  ├──────►│ vtoi ├──────►│ ring ├──┬──►│ buffer ├─► clk_n
  ┌──►└─────┘    └─────┘      └────────┘     └──────────┘       └──────┘       └──────┘  │   └────────┘
  │                               ▲ vmid        ▲ sample (ref)     ▲ trim         ▲ band   │
  │  fdiv  ┌─────────┐ ┌───────────────┐    ┌────────┐           ┌──────┐                │
  └────────┤ swallow │◄┤ prescaler 2/3 │◄───┴──────────────────────┤ bias │                │
           └────┬────┘ └───────────────┘ ◄──────────────────────────────────────────────┘
                │ fdiv ┌─────────┐ phase[4:0]
                └─────►│ johnson ├────────────► calibration logic
                       └─────────┘
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file, and `spice/sigwren.sp`
connects them. The calibration logic (`rtl/sigwren_logic.sv`, SystemVerilog on the reference clock) takes
the loop from reset through bias settling, a binary band search and a gain trim to lock, and watches for loss
of lock. While locked, two clocked comparators (the window block) report when the held voltage leaves
vmid ± 0.09·VDD, and the logic can then step the band toward the centre. The logic goes through the stock
ASAP7 OpenROAD flow to a routed block (`flow/`). The Python loop model (`model/`) runs the analog part edge by edge around a cycle-exact twin of the
logic, gives the closed-loop bandwidth and peaking from a sampled linear model at the lock point, and gives
the phase-step response that is compared with the transistor loop. Every view of the model takes its band
table, tuning curves and detector gain from the transistor runs of the bench at the same corner, and R1, R2,
C1, C2 and the vmid tap from the netlist that the sign-off hands that bench, as ngspice evaluates them at the
corner.

## Results

Every figure below comes from the whole sign-off run (`make check`) of `.ci/run` on a clean clone of revision
c314188, with an empty HOME, on two cores of the build machine (`taskset -c 0,1`). Transistor figures are
from the schematic (no block is drawn), with every device's junction areas and BSIM-CMG's default junction
coefficients. Model figures are from the model on that corner's schematic measurements. For the model rows the
worst of ratios 15, 16 and 17 is given. Rows of benches that simulate no analog corner (logic, flow, drift)
stand under tt. `doc/results.rst` gives every row with its margin.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Lowest frequency any band reaches, vlo to vhi | 2.43 GHz | 1.58 GHz | 3.92 GHz | at most 4.6 GHz | blocks bench, schematic |
| Highest frequency any band reaches | 8.89 GHz | 5.88 GHz | 13.57 GHz | at least 5.4 GHz | blocks bench, schematic |
| Smallest overlap of adjacent bands | 364 MHz | 148 MHz | 817 MHz | at least 0 | blocks bench, schematic |
| Band 0 at vlo on the fastest of 16 mismatch seeds |  |  | 4.30 GHz | at most 4.6875 GHz at ff (project row) | reach bench, schematic |
| Band 31 at vhi on the slowest of 16 mismatch seeds |  | 5.78 GHz |  | at least 5.3125 GHz at ss (project row) | reach bench, schematic |
| Closed-loop bandwidth after gain trim | 14.9 to 16.6 MHz | 12.7 to 13.3 MHz | 15.9 to 16.6 MHz | 8 to 25 MHz | blocks bench, model |
| Closed-loop peaking | 0.29 dB | 0.38 dB | 0.00 dB | at most 2 dB | blocks bench, model |
| Lock time from reset, search and trim included | 1.79 µs | 1.79 µs | 1.79 µs | at most 2 µs | blocks bench, model |
| Integrated random jitter, 1 to 100 MHz |  | 2.83 ps |  | at most 5 ps at ss (stretch 4 ps) | blocks bench, model estimate from transistor sensitivities and .noise |
| Output duty cycle under mismatch, 30 seeds |  | 48.00 to 51.57% |  | 47 to 53% at ss | duty bench, schematic |
| One sample's share of the step on C2 | 0.81 | 0.83 | 0.80 | at least 0.7 (project row) | settle bench, schematic |
| Loop locked: settling run, both transistor runs and the logic's lock bit in each | 1 | 1 | 1 | 1 | loop bench, schematic with the RTL through d_cosim |
| Reference spur | -55.0 dBc | -59.7 dBc | -56.4 dBc | at most -35 dBc | loop bench, transistor hold run, schematic |
| Power, locked, buffer and loads included | 3.32 mW | 2.21 mW | 5.10 mW | at most 12.5 mW at tt | loop bench, transistor hold run, schematic |
| Logic power at the typical corner (reported only) | 0.211 mW |  |  | none | flow bench, routed logic, stated activity |
| Model against transistors, share of a quarter-period phase step | 3.3% | 1.7% | 2.9% | at most 20% | loop bench, transistor step run and model |
| Logic bench failures, unknown outputs after reset | 0, 0 |  |  | 0, 0 | logic bench (cocotb and Icarus) |
| Worst slack with a 5% derate, slow and fast corners | 0.054 ns, 0.015 ns |  |  | at least 0 | flow bench, routed logic with extracted parasitics |
| Routing violations | 0 |  |  | 0 | flow bench, routed logic with extracted parasitics |
| Lock held through drift from one extreme to the other, with band steps | 1 |  |  | 1 (project row) | drift bench, model on schematic records |
| Logic area and cells (reported only) | 346.2 µm², 3055 | | | none | flow bench, routed logic |

The loop bench makes the specification's two runs at each corner. The settling run closes the loop a quarter
period off the model's lock phase with every block on transistors except the ring, buffer and divider, which a
behavioural oscillator fitted to the corner's own tuning runs replaces, and runs until the product logic shows
lock. Two runs of ten reference cycles on the whole transistor loop then start from its lock point: one at the
lock phase, which gives the count, spur and power, and one a quarter period ahead, which gives the count, the
sign of the correction and the comparison with the model. Random jitter is an estimate from simulated
sensitivities and device noise, with flicker from BSIM-CMG's default noise parameters (`doc/datasheet.rst`
gives it by source). With every wire load doubled no row is missed (`doc/wireload.rst`). At the four crossings
of the specification's ranges (`doc/crossings.rst`) every deck runs, and the peaking at ff devices with slow
passives (2.08 dB) and three block rules miss, which `signoff/pending` lists. Five planted faults, two in the sampler, one in the buffer, one in the logic and one in the
flow's constraint, each fail their row in the sign-off. The two-core CI run of revision c314188 took 4199 s of
wall time and ended SIGNOFF PASS, with the project's own open items in `signoff/pending` (`doc/datasheet.rst`,
Run cost).

![Loop at tt: settling run and the two transistor runs](doc/plots/lock_tt.png)

## Running it

| Command | What it does |
|---|---|
| `bash .ci/run` | installs what the project uses, runs the tests and the whole sign-off (`make check`), and prints its wall time |
| `make loop CORNER=tt` | the blocks measurements, the settling run and the two transistor runs at one corner |
| `make blocks CORNER=ss` | the blocks bench (band table, tuning curve, detector) and the model's figures at one corner |
| `make model CORNER=ss` | the model alone on the last blocks run at that corner |
| `make tables` | reruns the blocks bench at tt, ss and ff and writes the logic bench's records, `tests/cases/blocks_CORNER.json` |
| `make logic` | the logic's cocotb bench on Icarus and its reset test |
| `make wireload` | every bench at tt, ss and ff with every wire load doubled, beside the last sign-off run, written to `doc/wireload.rst` |
| `make noise-plot` | phase noise by source at ss (`doc/plots/phase_noise_ss.png`) from a blocks run at ss |
| `make -f flow/Makefile` | the logic through the stock ASAP7 OpenROAD flow into `build/flow` (the flow bench runs it from an empty folder) |
| `make drift-tables` | the transistor records of the four extremes of temperature and supply, `tests/cases/drift_*.json` |
| `make drift` | the drift cases on the model from those records, with and without band steps |
| `make band-step` | one band step of the closed transistor loop at ss |
| `make crossings` | every block deck and the blocks bench at the four crossings, written to `doc/crossings.rst` |
| `make window-offset CORNER=tt` | the window comparators' trip points over sixteen mismatch seeds, into tests/cases/window_offset.json |
| `make results` | the datasheet's results table, `doc/results.rst`, from the last sign-off run |

`make check` is the test command: `pytest` on the measurement code, the model and the logic's twin, then
`signoff run signoff/sigwren.toml`. `make deck BENCH=ring CORNER=ss` runs one block bench at one corner,
`make drift` the temperature and supply drift study, and `make plots CORNER=tt` redraws the plots from the
last loop run. The records in `tests/cases/` are generated by `make tables` and committed with it.

## Known limitations

A single transistor run long enough for the logic's lock detector took about 50 minutes of CPU a corner, so
the loop bench settles the loop on a behavioural ring and divider fitted to the corner's own tuning runs, and
runs the whole transistor loop for ten reference cycles twice from that lock point
(`doc/notes/loop-bench-cpu.rst`). The transistor loop itself therefore never runs the 64 cycles that the
logic's lock detector counts, which it does only in the settling run, and the hold run's spur is read over
eight cycles. The loop bench took 1317, 1309 and 1272 s of CPU at tt, ss and ff in the two-core CI run of
revision c314188, under the 30 minutes a corner by 483 s at the least.

One calibration holds only near its own temperature and supply, because the ring of one band moves 21 to 26%
with supply alone. The window comparators and the logic's band step keep the loop locked over both diagonals
of temperature and supply (model on transistor records, with the comparators at their nominal trip points and
at those of the worst mismatch seeds), but each step moves the transmit clock by several UI, so steps are taken
only while CTRL's step-enable bit is set. A step against the direction of the last one waits until the held
voltage has been inside both taps, so a bank with a carry error does not hunt.
Under threshold mismatch the comparators' trip points spread by 7.9 to 9.3 mV one sigma over 16 seeds at tt
and ss, against 63 mV from a tap to vmid (`make window-offset`, schematic, revision e5432c4).

At the crossings of the specification's ranges every deck runs. The peaking at ff devices with slow passives
(2.08 dB at N = 17, model on the blocks bench's schematic record at the crossing, revision 4f18abd) misses
its row there, the V-to-I's local slope leaves its 25% window at all four, and the
lower comparator's held kick at ff, 125 °C and the low supply exceeds the crossing rule (schematic decks, `make crossings`, revision 78196c5, `doc/crossings.rst`).

Every device carries its junction areas and perimeters from one per-fin rule, and BSIM-CMG's default junction
coefficients apply, because the kit's cards set none. The band table is placed for the worst of 16 seeds of
threshold mismatch at each end (the reach rows). The noise view's end-to-end check finds it 17 to 19% low for a
current at vn on these circuits (transistor FM tones against the model, revision 0ceb9f3), so the jitter at ss is likely about 0.45 ps above `jitter_ps`
(`doc/noise-check.rst`). At ss and -40 °C the V-to-I's tail leaves saturation at vlo. Each of these stands in
`signoff/pending` with its failing case (`doc/design_review.rst`, R1 to R15). The gain trim holds ±8% over the
count phase at every corner and ratio (worst -7.1% and +7.6%), and a band outside the fine window never reads
locked (logic bench, RTL and its twin on the model plant of the schematic records, revision c314188).

## Sign-off

The project needs the `signoff` command, which is installed on the build machine and judges every figure
against the limits in `signoff/sigwren.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS`
is signed off. Every row and part not met or not built yet is listed in `signoff/pending` with its reason,
and CI prints that list.

## Documents

- `doc/datasheet.rst`: ports, figures with their source and corner, and the run cost
- `doc/design_review.rst`: the review findings with the run that covers each
- `doc/wireload.rst`: each row's margin at every corner with every wire load doubled, generated by `make wireload`
- `doc/crossings.rst`: every block deck and row at the four crossings, generated by `make crossings`
- `doc/results.rst`: every row at every corner with its margin and source, generated by `make results`
- `doc/notes/`: design failures met on the way, with cause and fix
