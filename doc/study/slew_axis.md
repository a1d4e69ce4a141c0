# Liberty slew axis

STA reads a Liberty table linearly between its grid points (bilinear in input slew and load).
The delay of nu_lc_tcm is concave in input slew, so between two slews the reading falls
under the delay the cell has there, and the wider the ratio between neighbouring slews, the
larger the miss. The load axis is close to linear and is not studied here.

The characteriser's slews span 0.03 to 3 expected edges at every corner (the time scale is
described in the Characterisation document, "Time scale of a corner"). The axis used to have
two slews a decade, 0.03, 0.1, 0.3, 1 and 3 edges. At ss_125C_1v08_vddl0v50 with a 35 ns input
slew and 35 fF, its fall delay read 9.45 ns where a second simulation (`benches/table_point.sp`)
gives 10.07 ns, 6.1 % short, and its rise delay read 13.91 ns against 14.37 ns, 3.2 % short.

## Method

`benches/slew_axis.py` runs the characteriser's own table decks on the extracted cell at 25
slews spaced evenly on a log scale from 0.03 to 3 edges, at each of the five grid loads. Every
n-th of those slews makes a coarser axis, and the script reads each fine slew that falls between
grid points as STA would and compares it with the simulated value. The worst error is taken
over those fine slews only, so the true worst between grid points can be a little larger. It
compares the characteriser with itself and is no second simulation.

    python benches/slew_axis.py --all -j 4

The run took 153 s of wall time with 4 ngspice runs at once, on the extracted nu_lc_tcm built
from the layout of commit eeb553d. An error is the reading over the simulated value,
less one. Each entry gives the fine slew and the load where the worst error was found.

| corner | axis | slews | neighbours apart | rise delay | fall delay | rise slew | fall slew |
|---|---|---|---|---|---|---|---|
| tt_025C_1v20_vddl0v25 | two a decade | 5 | 3.16 | +1.23 % (453 ns, 1 fF) | -2.18 % (453 ns, 1 fF) | -0.36 % (453 ns, 25 fF) | +0.24 % (664 ns, 10 fF) |
| tt_025C_1v20_vddl0v25 | three a decade | 7 | 2.15 | +0.67 % (548 ns, 1 fF) | -1.34 % (548 ns, 1 fF) | -0.18 % (548 ns, 50 fF) | +0.22 % (664 ns, 10 fF) |
| tt_025C_1v20_vddl0v25 | four a decade | 9 | 1.78 | +0.37 % (664 ns, 1 fF) | -0.81 % (664 ns, 1 fF) | -0.13 % (548 ns, 50 fF) | +0.19 % (664 ns, 10 fF) |
| tt_025C_1v20_vddl0v25 | six a decade | 13 | 1.47 | +0.20 % (664 ns, 3 fF) | -0.45 % (664 ns, 1 fF) | -0.13 % (453 ns, 10 fF) | +0.14 % (664 ns, 10 fF) |
| tt_025C_1v20_vddl0v50 | two a decade | 5 | 3.16 | -3.19 % (33.7 ns, 1 fF) | -4.68 % (33.7 ns, 1 fF) | -2.88 % (33.7 ns, 1 fF) | +0.75 % (12.9 ns, 1 fF) |
| tt_025C_1v20_vddl0v50 | three a decade | 7 | 2.15 | -1.47 % (40.9 ns, 1 fF) | -2.26 % (40.9 ns, 1 fF) | -1.44 % (40.9 ns, 1 fF) | -0.61 % (40.9 ns, 1 fF) |
| tt_025C_1v20_vddl0v50 | four a decade | 9 | 1.78 | -0.76 % (40.9 ns, 1 fF) | -1.18 % (49.5 ns, 1 fF) | -0.85 % (49.5 ns, 1 fF) | -0.38 % (49.5 ns, 1 fF) |
| tt_025C_1v20_vddl0v50 | six a decade | 13 | 1.47 | -0.38 % (49.5 ns, 3 fF) | -0.61 % (49.5 ns, 1 fF) | +0.60 % (7.27 ns, 1 fF) | -0.20 % (49.5 ns, 1 fF) |
| ss_m40C_1v08_vddl0v25 | two a decade | 5 | 3.16 | +0.66 % (1.26e+05 ns, 3 fF) | -0.82 % (1.53e+05 ns, 3 fF) | +0.18 % (1.85e+04 ns, 50 fF) | +0.15 % (1.85e+04 ns, 50 fF) |
| ss_m40C_1v08_vddl0v25 | three a decade | 7 | 2.15 | +0.35 % (1.53e+05 ns, 1 fF) | -0.59 % (1.53e+05 ns, 3 fF) | +0.19 % (1.85e+04 ns, 50 fF) | -0.16 % (5.86e+03 ns, 50 fF) |
| ss_m40C_1v08_vddl0v25 | four a decade | 9 | 1.78 | +0.22 % (1.85e+05 ns, 3 fF) | -0.41 % (1.85e+05 ns, 10 fF) | +0.18 % (1.85e+04 ns, 50 fF) | +0.14 % (5.86e+03 ns, 25 fF) |
| ss_m40C_1v08_vddl0v25 | six a decade | 13 | 1.47 | +0.13 % (1.85e+05 ns, 3 fF) | -0.24 % (1.85e+05 ns, 10 fF) | +0.16 % (1.85e+04 ns, 50 fF) | +0.15 % (1.85e+04 ns, 50 fF) |
| ss_m40C_1v08_vddl0v50 | two a decade | 5 | 3.16 | +0.15 % (33.7 ns, 3 fF) | +0.01 % (10.7 ns, 3 fF) | +0.24 % (7.27 ns, 10 fF) | +0.11 % (3.37 ns, 3 fF) |
| ss_m40C_1v08_vddl0v50 | three a decade | 7 | 2.15 | +0.07 % (8.81 ns, 10 fF) | +0.01 % (19 ns, 50 fF) | +0.21 % (7.27 ns, 10 fF) | +0.11 % (3.37 ns, 3 fF) |
| ss_m40C_1v08_vddl0v50 | four a decade | 9 | 1.78 | +0.04 % (27.8 ns, 1 fF) | +0.01 % (23 ns, 1 fF) | +0.24 % (7.27 ns, 10 fF) | -0.09 % (0.727 ns, 25 fF) |
| ss_m40C_1v08_vddl0v50 | six a decade | 13 | 1.47 | +0.02 % (33.7 ns, 10 fF) | +0.00 % (0.727 ns, 1 fF) | +0.18 % (7.27 ns, 10 fF) | +0.10 % (3.37 ns, 3 fF) |
| ss_125C_1v08_vddl0v25 | two a decade | 5 | 3.16 | +1.20 % (160 ns, 1 fF) | -3.72 % (193 ns, 1 fF) | +0.40 % (234 ns, 10 fF) | +0.69 % (193 ns, 1 fF) |
| ss_125C_1v08_vddl0v25 | three a decade | 7 | 2.15 | +0.56 % (193 ns, 1 fF) | -2.22 % (193 ns, 1 fF) | +0.40 % (234 ns, 50 fF) | +0.51 % (193 ns, 1 fF) |
| ss_125C_1v08_vddl0v25 | four a decade | 9 | 1.78 | +0.28 % (193 ns, 3 fF) | -1.32 % (234 ns, 1 fF) | +0.38 % (234 ns, 10 fF) | +0.31 % (193 ns, 1 fF) |
| ss_125C_1v08_vddl0v25 | six a decade | 13 | 1.47 | +0.15 % (160 ns, 1 fF) | -0.70 % (234 ns, 1 fF) | +0.29 % (234 ns, 25 fF) | -0.17 % (234 ns, 10 fF) |
| ss_125C_1v08_vddl0v50 | two a decade | 5 | 3.16 | -3.53 % (33.7 ns, 1 fF) | -6.71 % (33.7 ns, 1 fF) | -2.71 % (33.7 ns, 1 fF) | +0.68 % (12.9 ns, 1 fF) |
| ss_125C_1v08_vddl0v50 | three a decade | 7 | 2.15 | -1.61 % (40.9 ns, 3 fF) | -3.28 % (40.9 ns, 1 fF) | -1.36 % (40.9 ns, 3 fF) | +0.53 % (19 ns, 1 fF) |
| ss_125C_1v08_vddl0v50 | four a decade | 9 | 1.78 | -0.82 % (40.9 ns, 3 fF) | -1.74 % (49.5 ns, 1 fF) | -0.71 % (40.9 ns, 3 fF) | -0.26 % (49.5 ns, 3 fF) |
| ss_125C_1v08_vddl0v50 | six a decade | 13 | 1.47 | -0.41 % (49.5 ns, 1 fF) | -0.89 % (49.5 ns, 1 fF) | +0.41 % (7.27 ns, 3 fF) | -0.14 % (49.5 ns, 1 fF) |

The worst misses are on the fall delay at the two 0.5 V corners at 25 C and 125 C, at input
slews of 1.7 to 2.5 expected edges. At ss, -40 C the misses stay under 1 % even with two slews
a decade.

## Choice

The axis has six slews a decade, thirteen in all. Four a decade would meet the rule that
neighbours are at most a factor of 2 apart, but its worst fall-delay reading, -1.74 % here,
sits close to the 2 % that the second simulations allow. A run of `python -m nushift.confirm
nu_lc_tcm ss_125C_1v08_vddl0v50 --point 45 35` on a four-a-decade Liberty read -1.92 %. With six
a decade the worst reading is -0.89 %. The cost is in the table transients, 65 a corner and
edge in place of 25, while the pulse-width searches are unchanged.

The same confirm command on the six-a-decade Liberty of this netlist gives:

| point | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| 35 ns, 35 fF | -0.39 % | -0.75 % | +0.25 % | +0.30 % |
| 45 ns, 35 fF | -0.32 % | -0.67 % | +0.25 % | +0.35 % |

The Verilog's specify delays are read at 0.095 expected edges, the grid point nearest the
tenth of an edge at which they were read before.
