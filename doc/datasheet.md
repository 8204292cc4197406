# LAPRA datasheet

LAPRA is an 8-bit, 5 MS/s time-based analog-to-digital converter on SKY130 for the telemetry
channel of a power-management chip. It converts a rail or current-sense voltage of 0.9 to 1.5 V
into one code every 200 ns and sleeps between bursts, returning a valid code within a
microsecond of enable.

The input sets the frequency of a five-stage differential ring oscillator: an NMOS source
follower drives the control node vctrl of symmetric-load delay cells, so the ring slows as the
input rises. A replica-feedback bias holds every stage's swing from vdda down to vctrl. Logic
clocked by the ring counts its periods, and the ring's ten taps resolve the phase to a tenth of
a period (pi/5). On each rising edge of the sample clock the logic captures the count and the
taps; the phase advance over the 200 ns window, d_raw, is the average of the input's frequency
over the window. A two-point trim from pins turns d_raw into the 8-bit code.

```
           1 kOhm                 vctrl
 vin  ───/\/\/───► BUF ───────────────┬──────────────► RING  5 x delay cell ──op/on[4:0]──► D2S x10 ──t[9:0]──► LOGIC ──► code[7:0], d_raw[11:0], valid
                 (NMOS LVT SF)        │                  ▲ vbn                                      (vddd)  ▲ gain, offset
                                      └──► BIAS ─────────┘  (replica half-cell + one-stage OTA, MIM)        ▲ clk_s 5 MHz
 en ──────► ENABLE: gates every current, holds vctrl (vdda) and vbn (0) while off, kicks bias and ring ──┘
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vin | analog in | vdda | input, 0.9 to 1.5 V, from a source of up to 1 kOhm |
| en | in | vddd, asynchronous | high to convert, low to power down |
| clk_s | in | vddd | 5 MHz sample clock; a window ends at each rising edge |
| gain[15:0] | in | clk_s | trim gain, codes per tap step, unsigned Q1.15 |
| offset[15:0] | in | clk_s | trim offset, tap steps, unsigned Q12.4 |
| code[7:0] | out | clk_s falling | trimmed code |
| d_raw[11:0] | out | clk_s falling | phase advance over the last window, tap steps |
| valid | out | clk_s falling | code and d_raw hold a whole window after enable |
| vdda, vssa | supply | | analog supply, 1.62 to 1.98 V, and its ground |
| vddd, vssd | supply | | logic supply for the sky130_fd_sc_hd cells, and its ground; switched off while en is low |

## Operation

### Conversion

While en is high the ring runs and every rising edge of clk_s ends a window. The logic reads the
count and the taps at that edge, subtracts the previous reading, and puts the difference on
d_raw and the trimmed code on code at the next falling edge of clk_s, 100 ns later. d_raw
falls as vin rises. The code is

    code = clip(round((offset - d_raw) x gain), 0, 255)

rounded half up. Inputs below the calibrated range give 0 and inputs above it give 255; no
d_raw that the counter can produce wraps.

### Enable and start-up

With en low every analog current is off, vctrl is held at vdda and the bias at 0, and the logic
holds its counting chain in reset. When en rises, the enable block kicks the bias and the ring,
and valid rises on the fourth falling edge of clk_s after the logic sees en, about 900 ns after
en. The first difference after that is a whole window of a settled ring. The logic keeps no
state across a sleep. The host must switch VDDD off while en is low: the powered-down figure
counts VDDA alone, and the logic's VDDD leakage (Logic supply) exceeds the specification's 5 uA
by itself.

### Calibration

The trim holds only at the temperature and VDDA at which it was taken: the raw gain moves from
0.3605 codes per tap step at ss_cold to 0.5395 at ss_hot, and the code by about 0.6 LSB per mV
of VDDA (Supply sensitivity). The host calibrates each part at the temperature and VDDA of use,
and again whenever either changes:

1. Apply vin at the level of code 8 (0.9 V + 8 x 2.34375 mV) and average d_raw over at least
   eight valid windows: D8.
2. Apply vin at the level of code 248 and average d_raw over at least eight windows, after one
   window discarded: D248.
3. gain = 240 / (D8 - D248) and offset = D8 + 8 / gain. Write gain x 32768 and offset x 16,
   rounded, to the pins.

The fixed point adds under 0.1 LSB against exact arithmetic over every corner's range of d_raw.
Averaging eight windows at each end keeps the calibration's own error under a tap step.

### Timing

| parameter | value |
|---|---|
| sample clock clk_s | 5 MHz, windows between rising edges |
| code, d_raw and valid change | on clk_s falling, 100 ns after the window ends |
| en to valid | four clk_s falling edges after en is seen, 0.899 us at every corner |
| latency of a code | one window (200 ns) plus 100 ns |

## Electrical characteristics

The figures below come from the runs named in the last column. Transistor figures are on the
extracted lapra_vco with the buffer and the enable block from their netlists, at the four
sign-off corners: tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V), ss_hot (125 C, 1.62 V) and ff_hot
(125 C, 1.98 V).

| parameter | min | typical (tt) | max | unit | source |
|---|---|---|---|---|---|
| ring frequency at vin = 1.5 V, fmin | 140.0 (ss_cold) | 360.1 | 545.5 (ff_hot) | MHz | tuning bench, extracted, CI run of commit b7876d0 |
| tuning range fmax - fmin | 236.9 (ss_hot) | 336.9 | 353.5 (ss_cold) | MHz | the same |
| bow of f(vin) against the code-8/248 line | -0.32 (ff_hot) | -0.41 | +3.14 (ss_cold) | % FS | the same |
| raw offset before trim | 901.8 (ss_hot) | 1393.6 | 1645.2 (ff_hot) | tap steps | staircase, extracted, CI run of commit b7876d0 |
| raw gain before trim | 0.3605 (ss_cold) | 0.3797 | 0.5395 (ss_hot) | codes per tap step | the same |
| INL after trim, 16 levels | 1 (ff_hot) | 1 | 8 (ss_cold) | LSB | the same |
| INL after trim, three mismatch samples at tt | | 1 | 1 | LSB | the same |
| ENOB, 101 kHz sine at 5 MS/s | 4.68 (ss_cold) | 7.10 | 7.23 (ff_hot) | bits | model bench, model with tables from the extracted core, CI run of commit b7876d0 |
| SINAD | 29.96 (ss_cold) | 44.49 | 45.30 (ff_hot) | dB | the same |
| SFDR | 30.48 (ss_cold) | 47.96 | 49.09 (ff_hot) | dB | the same |
| enable to first valid code | 0.899 | 0.899 | 0.899 | us | start-up bench, extracted, CI run of commit b7876d0 |
| VDDA converting | 0.566 (ss_cold) | 1.099 | 1.695 (ff_hot) | mA | staircase, extracted, CI run of commit b7876d0 |
| VDDA powered down, vin = 1.5 V | 0.12 (ss_cold) | 0.20 | 4.59 (ff_hot) | uA | powerdown bench, extracted, CI run of commit b7876d0 |
| bias loop phase margin | 73.8 (tt, 1.5 V) | | 79.1 (ff_hot, 0.9 V) | degrees | bias bench, extracted, CI run of commit b7876d0 |
| settling after a one-level step, to 0.1 % | 16.7 (ff_hot) | 17.6 | 33.8 (ss_cold) | ns | settle bench, extracted, CI run of commit b7876d0 |
| over-range recovery, 1.9 V back to 1.2 V | | 0.498 | 0.498 | us | over-range bench, extracted, CI run of commit b7876d0 |

ss_hot reads 6.28 bits of ENOB, 3 LSB of INL, a raw gain of 0.5395 and 0.631 mA. The model
agrees with the transistors within 1 LSB over the staircase at every corner and in every
mismatch sample (model_error_lsb, same run). ss_cold misses the INL and ENOB rows of the
specification: its tuning curve bows +3.14 % of full scale (design failures, The bow over
corners). The crossing ff_cold_1v98 (ff, 1.98 V, -40 C) misses the INL row too: its curve bows
-1.74 % of full scale (crossings run of commit 11d4962, extracted lapra_vco; LAPRA at the
crossings).

### Supply sensitivity

The ring's frequency follows VDDA nearly as strongly as the input: the loads' overdrive is
vdda - vctrl - |Vtp|, and vctrl follows a ground-referenced input. With VDDA at 1.75 and
1.85 V (tuning bench at tt, extracted, `signoff sim signoff/lapra.toml tuning --corner tt --at
vdd=1.75,1.85`, commit 11d4962):

| vin, V (code) | f at 1.75 V, MHz | f at 1.85 V, MHz | d_raw per mV of VDDA | code per mV of VDDA |
|---|---|---|---|---|
| 0.919 (8) | 647.6 | 725.7 | 1.56 steps | 0.59 LSB |
| 1.200 (128) | 489.4 | 569.2 | 1.60 steps | 0.61 LSB |
| 1.481 (248) | 332.5 | 409.1 | 1.53 steps | 0.58 LSB |

The code moves by about 0.6 LSB for each millivolt on VDDA (with the tt trim, 0.3797 codes
per tap step), in the sense of a lower input for a higher supply. VDDA must therefore be quiet
and steady to a fraction of a millivolt over a conversion burst, or be regulated; a calibration
at the supply of use removes its static part. LAPRA architecture, Budgets, and the design
failures (The bow's supply share) give the analysis of a regulated ring rail.

### Logic supply

The logic runs on VDDD from sky130_fd_sc_hd cells, 14450 um^2 of placed cells at 39 %
utilisation after the stock flow (`make flow`).

| figure | value | source |
|---|---|---|
| VDDD converting, at the fastest ring of the fast corner (ff_n40C_1v95, 1538 MHz) | 2.34 mA (CI run of commit b7876d0, flow bench) | the flow's power report, OpenSTA's default switching activity: an estimate, not a simulation |
| VDDD leakage, ff_100C_1v95 | 8.6 uA (16.8 uW) | Liberty leakage of the routed netlist's cells (the flow's netlist of the same logic), OpenSTA `report_power` with the inputs still; estimated from the Liberty, not simulated |

## Layout

lapra_vco (the ring, the replica bias with its MIM, the ten converters and the kick) is drawn by
`layout/lapra_vco.py`: 94.7 um x 60.7 um, 5750 um^2. It passes DRC in the kit's KLayout deck and
in Magic and matches its schematic in LVS (`signoff run signoff/vco.toml`).

![lapra_vco](lapra_vco_layout.png)

## Estimates

- Jitter. ngspice has no periodic noise analysis and its devices are silent in transient. The
  model's period jitter (0.6 to 2 ps a period at tt) is an estimate from a `.noise` run of one
  delay cell at each table level, turned into time by the crossing slope. It is small against
  a tap step (70 to 200 ps) and does not set the ENOB.
- Logic power is the timer's estimate with its default switching activity, not a simulation.
