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

RESULTS_TABLE

## Running it

Two commands do all the set-up on a fresh machine and then the work:

| Command | What it does |
|---|---|
| `bash .ci/run` | installs what the project uses, runs the tests and the whole sign-off (`make check`) |
| `make loop CORNER=tt` | the closed transistor loop at one corner, by hand |

`make check` is the test command: `pytest` on the measurement code, then `signoff run signoff/sigwren.toml`.
`make deck BENCH=ring CORNER=ss` runs one block bench at one corner.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine and judges every figure
against the limits in `signoff/sigwren.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS`
is signed off. Every row and part not met or not built yet is listed in `signoff/pending` with its reason,
and CI prints that list.

## Documents

- `doc/datasheet.rst`: ports, figures with their source and corner, and the run cost
- `doc/design_review.rst`: the review findings with the run that covers each
- `doc/notes/`: design failures met on the way, with cause and fix
