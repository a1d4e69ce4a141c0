# Edge bench: period and step per corner

`benches/edges.sp` measures OUT's rise and fall delay and slew on the extracted nu_lc_tcm at
every corner of the library. Its edges span four decades, from 5 ns at 0.5 V to 72 us at ss,
-40 C, 250 mV, so one period and one step cannot serve every corner. Until design review N2
the bench ran `.tran 1n` with a 200 us period at every corner. ngspice then caps the step at
1 ns, so each corner stored about 405,000 points and took 105 to 148 s of analysis time.

## How the bench sets its time scale

Before the transient, an operating point gives the current of two reference devices, 1 um of
`sg13_lv_nmos` and of `sg13_lv_pmos`, each with |Vgs| = |Vds| = VDDL. In subthreshold every
edge of the TCM scales as C V / I, so the expected edge is a fixed charge over the weaker of
the two currents:

| quantity | value | reason |
|---|---|---|
| expected edge | 2 fC / min(I_n, I_p), at least 20 ns | the TCM's slowest delay (table below) times the NMOS reference current (7.45 nA, 26.7 pA and 21.1 nA, printed by the bench as iref_n_a) is 1.9 to 2.3 fC at the three 250 mV corners; at 0.5 V the input edges (10 ns) and the VDDH stages set the delay |
| period | 20 expected edges | the cell settles in each half period (period_x2 below) |
| maximum step | 1/50 of the expected edge | delays to 0.25 % of the fine run |
| trtol, reltol | 1 and 1e-4 | with ngspice's defaults (7 and 1e-3) the step stayed at its maximum across OUT's edges, two points on a 3 ns edge at tt, 250 mV |

The tighter tolerances let the truncation-error control shorten the step on OUT's edges, so
the maximum step only has to follow the slow core. At tt, 25 C, 250 mV the expected edge is
2 fC over 7.45 nA, or 268 ns (test `test_expected_edge_at_tt_matches_the_device_current_by_hand`,
against the NMOS current of the first sizing's device table). If VDDL is 0 the reference
devices carry no current and the bench stops with an error.

## Step check at one 250 mV corner

Command (about 150 s on 8 cores):

    python benches/edges_step.py

It runs five versions of the bench at ss, -40 C, VDDH 1.08 V, VDDL 0.25 V, where the 1 ns run
has at least 70 points on each output edge and can serve as the reference for the step:

| version | what it runs |
|---|---|
| 1ns | the bench as it ran before: period 200 us, `.tran 1n`, default tolerances |
| rule_200u | the step rule and tolerances with the period held at 200 us |
| deck | `benches/edges.sp` as committed (period 1.50 ms here) |
| period_x2 | the deck with twice its period |
| fine | the deck with 10,000 steps per expected edge |

| version | rise delay (ns) | fall delay (ns) | rise slew (ns) | fall slew (ns) | delay mismatch (%) | slew mismatch (%) | points | analysis time (s) |
|---|---|---|---|---|---|---|---|---|
| 1ns | 37382.82 | 64350.34 | 71.449 | 147.758 | 53.0 | 69.6 | 405032 | 147.5 |
| rule_200u | 37353.54 | 64343.88 | 72.587 | 148.206 | 53.1 | 68.5 | 505 | 0.3 |
| deck | 43699.95 | 71551.71 | 72.425 | 148.725 | 48.3 | 69.0 | 2265 | 1.0 |
| period_x2 | 43734.35 | 71551.71 | 72.314 | 148.725 | 48.3 | 69.1 | 4286 | 1.6 |
| fine | 43716.35 | 71558.41 | 71.822 | 148.002 | 48.3 | 69.3 | 405059 | 148.4 |

| versions | rise delay | fall delay | rise slew | fall slew |
|---|---|---|---|---|
| rule_200u against 1ns | -0.08 % | -0.01 % | +1.59 % | +0.30 % |
| deck against period_x2 | -0.08 % | +0.00 % | +0.15 % | +0.00 % |
| deck against fine | -0.04 % | -0.01 % | +0.84 % | +0.49 % |

The stated tolerance of the step rule is 0.5 % on delays and 2 % on slews. At the same period
the rule agrees with the 1 ns run within it, with 505 points instead of 405,032. The test
`test_step_rule_agrees_with_a_ten_times_shorter_step_on_the_extracted_tcm` holds the rule to
the same tolerance at the three 250 mV corners in every CI run.

The 200 us period itself was too short at this corner. Its half period was 1.4 times the
settled falling delay, so the cell had not settled before the next edge, and the 1 ns run read the
rising delay 14 % short (37.4 us against 43.7 us). With the deck's period, doubling it moves
no figure by more than 0.15 %.

## Every corner, first layout

These runs were made on the first layout, before the coupling-aware one, with the tolerances
as they were then (trtol 1, reltol 1e-4, ngspice's default chgtol and abstol). Command (about
260 s on 8 cores, 8 runs at a time):

    python benches/edges_step.py --all --versions 1ns deck fine

| corner | version | rise delay (ns) | fall delay (ns) | rise slew (ns) | fall slew (ns) | delay mismatch (%) | slew mismatch (%) | points | analysis time (s) |
|---|---|---|---|---|---|---|---|---|---|
| ss_125C_1v08_vddl0v25 | 1ns | 72.54 | 109.51 | 2.398 | 4.173 | 40.6 | 54.0 | 405032 | 139.6 |
| ss_125C_1v08_vddl0v25 | deck | 71.87 | 109.41 | 2.101 | 3.858 | 41.4 | 59.0 | 2133 | 0.9 |
| ss_125C_1v08_vddl0v25 | fine | 71.99 | 109.55 | 2.093 | 3.841 | 41.4 | 58.9 | 405032 | 139.0 |
| ss_125C_1v08_vddl0v50 | 1ns | 5.27 | 5.21 | 0.323 | 0.344 | 1.3 | 6.6 | 405050 | 131.8 |
| ss_125C_1v08_vddl0v50 | deck | 5.25 | 5.07 | 0.241 | 0.264 | 3.5 | 9.1 | 2170 | 0.8 |
| ss_125C_1v08_vddl0v50 | fine | 5.25 | 5.08 | 0.238 | 0.260 | 3.4 | 9.0 | 405032 | 140.4 |
| ss_m40C_1v08_vddl0v25 | 1ns | 37382.82 | 64350.34 | 71.449 | 147.758 | 53.0 | 69.6 | 405032 | 133.7 |
| ss_m40C_1v08_vddl0v25 | deck | 43699.95 | 71551.71 | 72.425 | 148.725 | 48.3 | 69.0 | 2265 | 1.0 |
| ss_m40C_1v08_vddl0v25 | fine | 43716.35 | 71558.41 | 71.822 | 148.002 | 48.3 | 69.3 | 405059 | 133.4 |
| ss_m40C_1v08_vddl0v50 | 1ns | 12.06 | 17.64 | 0.873 | 1.592 | 37.6 | 58.3 | 405034 | 132.4 |
| ss_m40C_1v08_vddl0v50 | deck | 12.06 | 17.75 | 0.479 | 0.729 | 38.2 | 41.4 | 2132 | 0.8 |
| ss_m40C_1v08_vddl0v50 | fine | 12.08 | 17.77 | 0.475 | 0.718 | 38.1 | 40.7 | 405032 | 140.5 |
| tt_025C_1v20_vddl0v25 | 1ns | 187.02 | 297.44 | 3.059 | 5.813 | 45.6 | 62.1 | 405032 | 104.7 |
| tt_025C_1v20_vddl0v25 | deck | 185.65 | 297.03 | 2.723 | 5.701 | 46.2 | 70.7 | 2175 | 0.7 |
| tt_025C_1v20_vddl0v25 | fine | 186.08 | 297.50 | 2.697 | 5.662 | 46.1 | 70.9 | 405032 | 106.4 |
| tt_025C_1v20_vddl0v50 | 1ns | 5.13 | 5.24 | 0.317 | 0.263 | 2.1 | 18.6 | 405054 | 105.2 |
| tt_025C_1v20_vddl0v50 | deck | 5.17 | 5.19 | 0.178 | 0.200 | 0.3 | 11.7 | 2182 | 0.9 |
| tt_025C_1v20_vddl0v50 | fine | 5.17 | 5.19 | 0.175 | 0.197 | 0.4 | 12.1 | 405032 | 121.2 |

| corner | deck against fine: rise delay | fall delay | rise slew | fall slew |
|---|---|---|---|---|
| ss_125C_1v08_vddl0v25 | -0.17 % | -0.12 % | +0.40 % | +0.44 % |
| ss_125C_1v08_vddl0v50 | -0.04 % | -0.09 % | +1.40 % | +1.56 % |
| ss_m40C_1v08_vddl0v25 | -0.04 % | -0.01 % | +0.84 % | +0.49 % |
| ss_m40C_1v08_vddl0v50 | -0.15 % | -0.10 % | +0.80 % | +1.52 % |
| tt_025C_1v20_vddl0v25 | -0.23 % | -0.16 % | +0.95 % | +0.69 % |
| tt_025C_1v20_vddl0v50 | -0.06 % | -0.07 % | +1.81 % | +1.33 % |

The deck is within the stated tolerance of the fine run at every corner. The 1 ns run was
not where OUT's 10-90 % edge is a few ns or less: it read the rising slew 13 % high at tt,
250 mV and the slews 32 to 122 % high at the three 0.5 V corners. Both rows
keep their verdict at every corner: `delay_mismatch` (10 %) passes at tt and ss, 125 C,
0.5 V and misses at the other four, and `slew_mismatch` (20 %) passes at the same two and
misses at the same four. At tt, 0.5 V the slew mismatch moves from 18.6 % to 11.7 %, away
from its bound.

`signoff sim signoff/nushift.toml edges`, the six corners on 8 cores, took 122 s of wall time
before the change and 4.4 s after it, and the spec check of `signoff run` took 3.7 s.
`make bench-times` prints each corner's ngspice analysis time after a sign-off, and `.ci/run`
calls it.

## Charge and current tolerances, coupling-aware layout

On the coupling-aware layout (`doc/study/tcm_parasitics.md`) OUT's edges at ss, -40 C,
250 mV are 4.7 and 6.5 ns long against delays of 31 and 51 us. There the deck with ngspice's
default chgtol (1e-14 C) and abstol (1e-12 A) read the rising slew as 97 ns and the slew
mismatch as 20 %, because both defaults lie above the charges and currents of the cell at that
corner, so the truncation-error control never shortened the step on OUT's edge. The bench now
sets chgtol to 1e-18 and abstol to 1e-15. Command (about 140 s on 8 cores):

    python benches/edges_step.py --all --versions default_tol deck fine

| corner | version | rise delay (ns) | fall delay (ns) | rise slew (ns) | fall slew (ns) | delay mismatch (%) | slew mismatch (%) | points | analysis time (s) |
|---|---|---|---|---|---|---|---|---|---|
| ss_125C_1v08_vddl0v25 | default_tol | 48.74 | 75.41 | 0.739 | 1.187 | 43.0 | 46.5 | 2162 | 1.1 |
| ss_125C_1v08_vddl0v25 | deck | 48.96 | 75.51 | 0.728 | 1.181 | 42.7 | 47.4 | 3002 | 1.3 |
| ss_125C_1v08_vddl0v25 | fine | 48.99 | 75.53 | 0.727 | 1.179 | 42.6 | 47.4 | 405076 | 128.8 |
| ss_125C_1v08_vddl0v50 | default_tol | 4.78 | 4.79 | 0.213 | 0.219 | 0.2 | 2.8 | 2169 | 0.9 |
| ss_125C_1v08_vddl0v50 | deck | 4.78 | 4.79 | 0.210 | 0.215 | 0.2 | 2.5 | 2990 | 1.4 |
| ss_125C_1v08_vddl0v50 | fine | 4.78 | 4.79 | 0.209 | 0.215 | 0.2 | 2.5 | 405066 | 129.5 |
| ss_m40C_1v08_vddl0v25 | default_tol | 29019.05 | 50035.35 | 97.094 | 79.362 | 53.2 | 20.1 | 2209 | 1.0 |
| ss_m40C_1v08_vddl0v25 | deck | 30672.84 | 50698.30 | 4.680 | 6.506 | 49.2 | 32.6 | 3331 | 2.0 |
| ss_m40C_1v08_vddl0v25 | fine | 30672.27 | 50699.80 | 4.680 | 6.505 | 49.2 | 32.6 | 405801 | 126.4 |
| ss_m40C_1v08_vddl0v50 | default_tol | 9.78 | 15.57 | 0.248 | 0.339 | 45.7 | 31.0 | 2150 | 0.8 |
| ss_m40C_1v08_vddl0v50 | deck | 9.81 | 15.59 | 0.242 | 0.335 | 45.5 | 32.1 | 3037 | 1.5 |
| ss_m40C_1v08_vddl0v50 | fine | 9.81 | 15.60 | 0.241 | 0.334 | 45.5 | 32.2 | 405065 | 129.5 |
| tt_025C_1v20_vddl0v25 | default_tol | 122.99 | 200.36 | 0.584 | 0.988 | 47.9 | 51.4 | 2216 | 1.0 |
| tt_025C_1v20_vddl0v25 | deck | 123.84 | 200.72 | 0.578 | 0.983 | 47.4 | 51.9 | 3170 | 1.5 |
| tt_025C_1v20_vddl0v25 | fine | 123.88 | 200.76 | 0.578 | 0.982 | 47.4 | 51.9 | 405209 | 129.4 |
| tt_025C_1v20_vddl0v50 | default_tol | 4.76 | 4.91 | 0.143 | 0.146 | 3.1 | 2.3 | 2181 | 0.9 |
| tt_025C_1v20_vddl0v50 | deck | 4.77 | 4.92 | 0.142 | 0.144 | 3.1 | 1.6 | 3034 | 1.4 |
| tt_025C_1v20_vddl0v50 | fine | 4.77 | 4.92 | 0.141 | 0.144 | 3.1 | 1.4 | 405063 | 128.2 |

| corner | deck against fine: rise delay | fall delay | rise slew | fall slew |
|---|---|---|---|---|
| ss_125C_1v08_vddl0v25 | -0.06 % | -0.02 % | +0.15 % | +0.12 % |
| ss_125C_1v08_vddl0v50 | -0.01 % | -0.00 % | +0.16 % | +0.16 % |
| ss_m40C_1v08_vddl0v25 | +0.00 % | -0.00 % | +0.01 % | +0.01 % |
| ss_m40C_1v08_vddl0v50 | -0.03 % | -0.03 % | +0.33 % | +0.20 % |
| tt_025C_1v20_vddl0v25 | -0.04 % | -0.02 % | +0.07 % | +0.05 % |
| tt_025C_1v20_vddl0v50 | -0.01 % | -0.00 % | +0.09 % | +0.25 % |

With the tighter tolerances the deck agrees with the fine run within 0.33 % at every corner,
with about 3,000 points a corner. The "fine" run uses the same tolerances, so the
`default_tol` row at ss, -40 C, 250 mV is wrong by the step alone: its fall slew, 79 ns, is
twelve times the fine run's.

## A known weakness

The sizing study (`doc/study/tcm_sizing.md`, "Sweep") found five candidate layouts whose
falling slew at ss, -40 C, 250 mV this deck read as 22 to 28 ns, where a step twenty times
shorter gave 3 to 6.5 ns. The step rule therefore does not hold for every netlist at that
corner. For the committed cell it does: `tests/test_edges_bench.py` compares the deck with a
ten times shorter step at the three 250 mV corners in every CI run.
