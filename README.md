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

Every block is a hand-written SPICE subcircuit in `spice/`, one block a file, and `spice/sigwren.sp`
connects them. The calibration logic and the Python loop model are not built yet.

## Results

The whole transistor loop locks at tt and ss. Every figure here is from the schematic (no block is drawn)
and comes from the loop bench, `benches/loop.py`, in the whole sign-off run (`make check`) of this revision,
with the three corners run side by side on one 8-core machine.
At ff the closed-loop run stops with "timestep too small" once the divider's edges reach the PFD, which is
open (`doc/notes/loop-bench-convergence.rst`).

| Figure | tt | ss | Limit | Source |
|---|---|---|---|---|
| Transistor loop locked (64-cycle tail) | 1 | 1 | 1 | loop bench, closed loop |
| Reference spur | -60.5 dBc | -59.7 dBc | at most -35 dBc | loop bench, tail run |
| Power, locked, buffer and loads included | 2.45 mW | 1.57 mW | at most 12.5 mW at tt | loop bench, tail run |
| Settling from a quarter-period phase error | 61 ns | 77 ns | none | loop bench, settling run |
| Band table at vmid, mid trim | 2.93 to 8.23 GHz | 1.82 to 5.44 GHz | covers 4.6 to 5.4 GHz | loop bench, band run |
| Detector gain | 54.1 mV/rad | 49.5 mV/rad | none | loop bench, detector runs |
| Oscillator gain, chosen band | 2.77 GHz/V | 2.25 GHz/V | none | loop bench, fine-window run |
| CPU time of the loop bench, one core | 2205 s | 2155 s | none | loop bench |

![Closed transistor loop at tt](doc/plots/lock_tt.png)

The rows that the model, the logic, the duty bench and the flow judge are not built yet, and stand in
`signoff/pending` with the rest of the open work.

## Running it

Two commands do all the set-up on a fresh machine and then the work:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs what the project uses, runs the tests and the whole sign-off (`make check`) |
| `make loop CORNER=tt` | the closed transistor loop at one corner, by hand |

`make check` is the test command: `pytest` on the measurement code, then `signoff run signoff/sigwren.toml`.
`make deck BENCH=ring CORNER=ss` runs one block bench at one corner, `make drift` the temperature and
supply drift study, and `make plots CORNER=tt` redraws the plots from the last loop run.

## Known limitations

A calibration holds only near the temperature and supply it was made at. Calibrated at -40 °C and 0.665 V,
the chosen band can no longer reach 5 GHz at 125 °C (`make drift`, schematic), because the
resistor-referenced bias lets the ring move by more than its fine window. The PFD's `early` output, which
flags a ring too fast to lock, is built, and the logic that acts on it is not.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine and judges every figure
against the limits in `signoff/sigwren.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS`
is signed off. Every row and part not met or not built yet is listed in `signoff/pending` with its reason,
and CI prints that list.

## Documents

- `doc/datasheet.rst`: ports, figures with their source and corner, and the run cost
- `doc/design_review.rst`: the review findings with the run that covers each
- `doc/notes/`: design failures met on the way, with cause and fix
