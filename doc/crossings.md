# LAPRA at the crossings

The four sign-off corners hold process, supply and temperature together (ss_cold is ss at
-40 C and 1.62 V). The crossings below are the other ends that the specification's ranges
allow: the fast transistors at low supply, the fastest ring, and the kit's resistors and
capacitors against the transistors. Each block's shortest bench ran once at each, outside CI,
with `make crossings`, which runs

    signoff sim crossings/lapra_crossings.toml tuning settle powerdown --out build/crossings/plain -j 8
    signoff sim crossings/lapra_crossings.toml bias startup --at vin=0.9,1.5 --out build/crossings/vin -j 8

on the circuits of commit 11d4962 (2026-12-22), with lapra_vco drawn and extracted (the buffer
and the enable block from their netlists).

| crossing | process | VDDA, V | temp, C | R and C |
|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 | 125 | low |
| ff_cold_1v98 | ff | 1.98 | -40 | low |
| tt_rc_high | tt | 1.80 | 27 | high |
| tt_rc_low | tt | 1.80 | 27 | low |
| ss_cold_rc_low | ss | 1.62 | -40 | low |
| ss_hot_rc_low | ss | 1.62 | 125 | low |
| ff_hot_rc_high | ff | 1.98 | 125 | high |

## Tuning, settling and powered-down current

| crossing | fmin, MHz | range, MHz | bow, % FS | fastest ring (vin = 0), MHz | settle, ns | powered down, uA |
|---|---|---|---|---|---|---|
| ff_hot_1v62 | 320.8 | 266.2 | +1.06 | 740.4 | 23.4 | 3.83 |
| ff_cold_1v98 | 631.0 | 446.1 | -1.74 | 1239.9 | 12.0 | 0.31 |
| tt_rc_high | 353.0 | 336.9 | -0.33 | 833.0 | 17.6 | 0.20 |
| tt_rc_low | 369.2 | 336.7 | -0.55 | 837.3 | 16.6 | 0.20 |
| ss_cold_rc_low | 150.8 | 356.7 | +2.72 | 624.2 | 27.4 | 0.11 |
| ss_hot_rc_low | 225.9 | 237.3 | +0.72 | 567.3 | 24.3 | 0.26 |
| ff_hot_rc_high | 527.5 | 277.6 | -0.23 | 974.0 | 18.1 | 4.59 |
| row or budget | >= 30 | >= 200 (budget 240) | budget 0.6 | | <= 150 | <= 5 (budget 2) |

The bow is against the line through the code-8 and code-248 levels, signed as in design
failures (The bow over corners). fmax at ff_cold_1v98 is 1077.1 MHz.

## Bias loop and start-up

| crossing | phase margin, deg (0.9 / 1.5 V) | UGF, MHz | tail margin at 0.9 V, mV | start-up, us (0.9 / 1.5 V) |
|---|---|---|---|---|
| ff_hot_1v62 | 79.8 / 74.6 | 16.9 | 150.4 | 0.899 / 0.899 |
| ff_cold_1v98 | 77.2 / 73.7 | 33.4 | 115.8 | 0.899 / 0.899 |
| tt_rc_high | 75.7 / 74.0 | 20.3 | 113.4 | 0.899 / 0.899 |
| tt_rc_low | 76.3 / 73.6 | 22.9 | 99.5 | 0.899 / 0.899 |
| ss_cold_rc_low | 77.1 / 74.2 | 15.8 | 53.0 | 0.899 / 0.899 |
| ss_hot_rc_low | 77.6 / 73.9 | 15.0 | 97.1 | 0.899 / 0.899 |
| ff_hot_rc_high | 78.2 / 74.4 | 23.1 | 182.4 | 0.899 / 0.899 |
| row or budget | >= 55 | budget 10 | >= 50 (budget 100) | <= 1 |

The UGF column is the lower of the two inputs. Every tail margin at vin = 1.5 V is above
355 mV.

## What the crossings show

Every block works at every crossing, and every row that these benches measure is met there. The
INL row fails at ff_cold_1v98, whose bow (-1.74 % of full scale) exceeds its 3 LSB, as at
ss_cold (row inl in signoff/pending).
Against the design budgets:

- The tail headroom is lowest at ss_cold_rc_low (53 mV, 3 mV above the row) and stays under
  the 100 mV budget at tt_rc_low and ss_hot_rc_low too. The ss_cold corner itself reads 60 mV.
- The bow at ss_cold_rc_low (+2.72 %) and ff_cold_1v98 (-1.74 %) are beyond the 0.6 % budget,
  with the sign that the supply gives them (design failures, The bow's supply share).
- The range at ss_hot_rc_low (237 MHz) is under the 240 MHz budget and above the 200 MHz row.
- Powered down, the fast transistors at 125 C leak 3.8 uA at 1.62 V and 4.6 uA at 1.98 V,
  under the 5 uA row and over the 2 uA budget.
- The fastest ring at any input is 1240 MHz at ff_cold_1v98 (1077 MHz in range). The logic's
  Icarus test and its timing use 1202 and 1398 MHz there (in range times 1.05 and any input
  times 1.1 of an earlier, faster draw of the core), so they hold for this one.

These misses of the budgets are listed in signoff/pending.
