# LAPRA: an 8-bit, 5 MS/s time-based ADC on SKY130

LAPRA converts a power-management chip's telemetry (a rail or current-sense voltage, 0.9 to
1.5 V, from up to 1 kOhm) into 8-bit codes at 5 MS/s. The input sets the frequency of a
five-stage differential Maneatis ring through an NMOS source follower, so the ring slows as the
input rises. Logic clocked by the ring itself counts its periods, and the ring's ten taps
resolve the phase to pi/5; each 200 ns window gives the phase advance, the average of the input
over the window. A replica-feedback bias holds every stage's swing from vdda down to vctrl, and
an enable block gates every current while off and starts the ring the same way at each turn-on.

```
           1 kOhm                 vctrl
 vin  ───/\/\/───► BUF ───────────────┬──────────────► RING  5 x delay cell ──op/on[4:0]──► D2S x10 ──t[9:0]──► LOGIC ──► d_raw[11:0], valid
                 (NMOS LVT SF)        │                  ▲ vbn                                          (vddd)
                                      └──► BIAS ─────────┘  (replica half-cell + one-stage OTA, MIM)      ▲ clk_s 5 MHz
 en ──────► ENABLE: gates every current, holds vctrl (vdda) and vbn (0) while off, kicks bias and ring ──┘
```

Blocks are hand-written SPICE on the kit's devices (`cells/`), the logic is SystemVerilog
(`rtl/`), co-simulated in ngspice through d_cosim with Icarus. The notes in
`docs/architecture.md` give the ports and rules, `docs/review.md` the faults found in reviews
of the plan and what guards each, `docs/failures.md` the design failures met on the way.

## Results

Every figure comes from `signoff`, on the blocks' schematics (nothing is drawn yet); the run and
the source of each figure are named in its row. Rows not met, and parts not built, are listed
in `signoff/pending`.

<!-- results:begin -->
<!-- results:end -->

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines
(`signoff help`). `signoff run signoff/lapra.toml` runs every bench at every corner of the
specification and judges each figure against the locked limits; its last line is the verdict,
and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which CI prints.

## Commands

On a fresh machine of the project's kind (ngspice with d_cosim, Icarus, Yosys, the sky130A kit
in $PDK_ROOT, and `signoff`), from the repository's root:

- `make demo`: the main job. Installs the Python packages, builds the logic, runs the whole
  converter on the 16-level staircase at typical (about half an hour on one thread), prints the
  codes and writes a PNG of code against input (`build/demo/staircase_tt.png`).
- `make test`: the tests. The measurement code's and the logic's tests (pytest, Icarus), then
  `signoff run signoff/lapra.toml` whole and the pending list. `.ci/run` installs what it uses
  and calls this.

Layout: `cells/` blocks, `rtl/` logic, `benches/` ngspice decks and command benches,
`lapra/` measurement code, `tests/` its tests, `signoff/` the configuration, the locked limits
(an equal copy, never edited) and the pending list, `docs/` notes and the datasheet.
