# nu_clkbuf_x8: sizing of the VDDH clock buffer

nu_clkbuf_x8 is a non-inverting clock buffer of drive 8 on VDDH (1.2 V), drawn on the 80 um
cell template. It is two inverters, IN -> a -> OUT. The output NMOS is as wide as that of
the kit's sg13g2_buf_8 (5.92 um), which sets the drive. The P/N ratio of each stage is chosen
so that the rise and fall delays and the rise and fall slews match at tt, ss -40 C and
ss 125 C when the cell is driven by its own kind, as in a clock ring. VDDL only passes through
as a strap, so no figure of this document depends on it. The sizes are the choice of
`python benches/clkbuf_sizing.py` (the sweep below).

| device | stage | W (um) | fingers | finger W (um) | L (um) |
|---|---|---|---|---|---|
| XMN1 | IN -> a | 1.975 | 1 | 1.975 | 0.13 |
| XMP1 | IN -> a | 4.94 | 2 | 2.47 | 0.13 |
| XMN2 | a -> OUT | 5.92 | 2 | 2.96 | 0.13 |
| XMP2 | a -> OUT | 14.50 | 5 | 2.90 | 0.13 |

The taper from the first stage to the output stage is 3 (NMOS 1.975 against 5.92 um), the
first stage's P/N ratio 2.5 and the output stage's 2.45. The kit's buffer uses 1.5 in both
stages, so its rise is the slower edge (24 % slew mismatch at tt in a chain of its own).

On the extracted cell in a chain of four with 100 fF on every OUT, the third buffer has a
delay mismatch of 0.75 to 0.97 % at the six corners of the limits file and 0.56 % at slow n,
fast p, -40 C, 1.32 V (sf). Its slew mismatch is 0.05 to 3.25 % at the library corners and
12.9 % at sf, where the slow NMOS makes the fall the slower edge. The duty-cycle distortion
through the chain of four is 1.3 to 4.1 ps. The kit's sg13g2_buf_8 in the same run has 2.8 to
3.8 % delay and 18.8 to 24.1 % slew mismatch at the library corners.

## The bench

`benches/clkbuf_edges.sp` holds, in one ngspice run, a chain of four nu_clkbuf_x8 and a chain
of four sg13g2_buf_8, both driven by an ideal clock from 0 to VDDH with 50 ps edges and a
2 ns period, with 100 fF on every OUT beside the next IN. The row figures are those of the
third buffer, whose IN carries the edge that the buffer itself makes. Driving the cell from
an ideal ramp would judge it on an edge that no clock in the ring has. The high time of the
fourth OUT against that of the clock gives the duty-cycle distortion (DCD) through four
buffers.

The second cycle is measured, the rising edges from its start (t0) and the falling edges from
half a period later (t1). An edge must therefore pass the whole chain within the 1 ns half
period. At 100 fF it reaches the fourth OUT 0.68 ns after the clock at ss, and 0.87 ns after
it with the halved-PMOS fault (last section), from the run logs of `--period 4n` and
`--extracted --as-built`. A slower chain is still passing the first cycle's fall at t0, so a
fall measured from t0 would take that edge and read a negative delay, and the delay mismatch
a negative percentage, which a max row passes. Measured from t1, the fall lies past the end
of the run, and its measures fail. The bench's test holds this on stand-ins whose third OUT
falls 1.03 ns after the clock.

The sweep's cells of four inverters (about 0.35 ns each at ss) and the chain at 500 fF
(0.43 ns a buffer at ss -40 C, load table below) are that slow, so the script runs both at a
4 ns period. We ran one deck of each at 2 ns at ss -40 C, outside the script's options
(build/study/clkbuf_sizing/check_2n), and both failed their fall measures. The script's reader
also refuses a delay or high time at or under zero.

Beside the chains the deck holds the issue's anchor set-up, sg13g2_buf_2 on the clock driving
one cell with 100 fF, for each of the two cells. Each anchor cell has supplies of its own, so
the deck prints its energy per transition (VDDH times the charge from its VDDH over one cycle,
less the load's C VDDH^2, over two transitions) and its leakage with IN held low and high,
from two operating points before the transient. One more instance of each cell, driven from
the clock through a 0 V source, gives the input capacitance (charge into IN over VDDH on the
rising edge). Through `nushift.spice` with the kit's stdcell SPICE netlist, the deck gives the
issue's anchor figures of sg13g2_buf_8 at all four corners to 0.1 ps, rise and fall delay and
slew (tables below).

The maximum step is 1 ps, so a 50 ps edge has 50 points, with the edge bench's reltol, trtol
and chgtol. Its abstol of 1e-15 A stopped the transient at the clock's first corner at
ss, -40 C ("timestep too small" on the branch current of a supply or of the 0 V source), with
or without 1 ohm behind the clock, so the deck uses 1e-12 A. Every current here is pA at rest
and up to mA on an edge. The operating points finish at either abstol, and in those runs by
hand (ss -40 C, the lead's first sizing) the leakage read the same to six digits. A four times
shorter step moves no figure of the extracted cell by more than 0.012 ps at sf, whose edges
are the fastest, from `python benches/clkbuf_sizing.py --step sf_m40C_1v32_vddl0v25`:

| figure | 1 ps step | 0.25 ps step | difference |
|---|---|---|---|
| nu_clkbuf_x8_tpd_rise_s | 87.806 ps | 87.803 ps | +0.003 ps |
| nu_clkbuf_x8_tpd_fall_s | 88.302 ps | 88.299 ps | +0.003 ps |
| nu_clkbuf_x8_slew_rise_s | 55.737 ps | 55.725 ps | +0.012 ps |
| nu_clkbuf_x8_slew_fall_s | 63.438 ps | 63.431 ps | +0.007 ps |
| nu_clkbuf_x8_delay_mismatch_pct | 0.563 | 0.563 | +0.000 |
| nu_clkbuf_x8_slew_mismatch_pct | 12.924 | 12.935 | -0.011 |
| nu_clkbuf_x8_dcd_chain4_ps | 1.331 | 1.330 | +0.000 |
| anchor_nu_clkbuf_x8_energy_per_transition_fj | 64.622 | 64.622 | -0.000 |
| ngspice analysis (s) | 9.1 | 37.3 |  |

### The clock period

The deck ran at 4 ns until CI came within a few minutes of its limit. At 2 ns the transient
is half as long, and no figure that a row judges moves. `python benches/clkbuf_sizing.py
--period 4n` runs the extracted cell through the deck and through the same deck at 4 ns, at
tt, ss -40 C, ss 125 C and sf, and holds every time to 0.05 ps and every percentage to
0.05 points. Every delay, slew and DCD in ps, of both chains and both anchors, printed the same
digits at both periods. The largest moves, 2 ns less 4 ns:

| figure | corner | 4 ns | 2 ns | move |
|---|---|---|---|---|
| nu_clkbuf_x8_slew_mismatch_pct | ss 125 C 1.08 V | 3.24981 | 3.24980 | -0.00001 points |
| anchor_sg13g2_buf_8_delay_mismatch_pct | tt 25 C 1.20 V | 0.584725 | 0.584726 | +0.000001 points |
| every delay, slew and DCD in ps | all four | | | none |
| anchor_nu_clkbuf_x8_energy_per_transition_fj | ss 125 C 1.08 V | 43.1613 | 43.1562 | -0.0051 fJ |
| anchor_sg13g2_buf_8_energy_per_transition_fj | ss 125 C 1.08 V | 25.6394 | 25.6361 | -0.0033 fJ |
| nu_clkbuf_x8_input_cap_ff | ss 125 C 1.08 V | 13.3033 | 13.3032 | -0.0001 fF |
| nu_clkbuf_x8_dcd_chain4_pct | ss 125 C 1.08 V | 0.103 | 0.206 | doubled |

The energy takes the anchor's VDDH charge over one whole period, so at 2 ns it holds 2 ns less
leakage, 0.005 fJ at ss 125 C where the leakage is greatest. The DCD in percent of the period
doubles at every corner, because the same picoseconds now stand over half the period. No row
judges it, since nu_clkbuf_x8_dcd_chain4 is in ps.

The ngspice analysis time per corner, 4 ns / 2 ns:

| corner | through `nushift.spice`, kit stdcell netlist (s) | signoff's decks, kit buffers extracted (s) |
|---|---|---|
| tt 25 C 1.20 V | 16.3 / 8.6 | 51.6 / 26.9 |
| ss -40 C 1.08 V | 24.1 / 12.0 | 56.8 / 34.3 |
| ss 125 C 1.08 V | 24.7 / 10.0 | 59.0 / 35.8 |
| sf -40 C 1.32 V | 19.1 / 8.4 | not run |

The first column is from the `--period 4n` run, two runs at once. The second is the decks that
`signoff sim signoff/nushift.toml clkbuf_edges -j 2` wrote at 4 ns (build/study/clkbuf_signoff_sim)
and at 2 ns (build/study/clkbuf_signoff_sim_2n), run again one at a time with `ngspice -b run.sp`
in copies of their folders (build/study/clkbuf_period_times/serial). The machine was shared
with a running build, and the same decks run two at a time took 47.8 to 67.0 s and 22.9 to
36.0 s. A corner under signoff therefore takes 39 to 48 % less, not half. The transient has
half the points (4330 against 8330 at tt), but the two operating points and the set-up before
it do not depend on the period.

## Drawing the sweep's cells in fingers

The committed schematic writes each device once with its whole width, ng=1 m=1, and the
layout draws it as fingers of at most 3.00 um. The kit's model sees a 14.5 um wide channel in
the first case and five 2.9 um channels in the second, and the narrow-width terms of the PMOS
and NMOS differ, so the edges differ too. The sweep therefore writes each device as its drawn
fingers (w one finger, m the count). For the chosen sizing, the two forms and the extracted
cell give at each corner (delay / slew mismatch, signed, positive where the rise is the
slower):

| corner | one device each (%) | drawn in fingers (%) | extracted (%) |
|---|---|---|---|
| tt 25 C 1.20 V | +4.58 / +8.79 | +0.12 / +1.53 | +0.86 / -0.05 |
| ss -40 C 1.08 V | +6.36 / +7.61 | +0.47 / -1.69 | +0.97 / -2.86 |
| ss 125 C 1.08 V | +5.36 / +6.64 | +0.25 / -1.73 | +0.75 / -3.25 |
| sf -40 C 1.32 V | +3.81 / -3.03 | -0.62 / -10.28 | -0.56 / -12.92 |

The fingered schematic comes within 1.6 points of the extracted cell at tt and ss and within
2.6 points at sf, where the committed form is off by up to 10.5 points. Note that
`signoff sim --schematic` simulates the committed form, so its mismatch figures for this cell
would read 3.0 to 8.8 % where the layout has under 3.3 % at the library corners. From
`python benches/clkbuf_sizing.py --chosen` and `--extracted --as-built`.

## The sweep

Each sizing is a chain of four in a copy of the sign-off deck that holds only the chains, the
clock and the same measures, ten sizings to an ngspice run. The output NMOS stays at 5.92 um.
The P/N ratio of the output stage sets the output slews and that of the first stage the
balance of the two delays, so both are swept at a taper of 3, then in finer steps where both
matched. The taper (2 and 4) and a chain of four inverters follow around the best pair. A
sizing is judged on the greater of its delay and slew mismatch at the worst of tt, ss -40 C
and ss 125 C, and the least such figure is chosen. The copies run at a 4 ns period (see The
bench). Table from `python benches/clkbuf_sizing.py` (3 min 33 s with 2 ngspice runs at once),
schematics drawn in fingers, mismatch signed:

| sizing | widths, stage by stage, N / P (um) | corner | rise / fall delay (ps) | rise / fall slew (ps) | delay mismatch (%) | slew mismatch (%) | DCD, chain of four (ps) | worst (%) |
|---|---|---|---|---|---|---|---|---|
| 2 stages, taper 3, P/N 2 / 2.1 | 1.975 / 3.95, 5.92 / 12.425 | tt 25 C 1.20 V | 115.2 / 118.1 | 80.6 / 73.9 | -2.49 | +8.60 | 16.1 | 8.60 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 181.2 / 184.7 | 111.7 / 105.5 | -1.92 | +5.76 | 22.0 |  |
|  |  | ss 125 C 1.08 V | 183.1 / 187.1 | 123.8 / 117.1 | -2.17 | +5.54 | 21.5 |  |
| 2 stages, taper 3, P/N 2 / 2.3 | 1.975 / 3.95, 5.92 / 13.625 | tt 25 C 1.20 V | 113.0 / 121.8 | 76.1 / 75.2 | -7.50 | +1.28 | 37.5 | 7.50 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 177.3 / 190.3 | 105.4 / 107.3 | -7.03 | -1.80 | 55.6 |  |
|  |  | ss 125 C 1.08 V | 179.6 / 192.7 | 117.0 / 119.0 | -7.04 | -1.70 | 54.3 |  |
| 2 stages, taper 3, P/N 2 / 2.5 | 1.975 / 3.95, 5.92 / 14.80 | tt 25 C 1.20 V | 111.4 / 125.4 | 72.7 / 76.4 | -11.77 | -4.97 | 56.2 | 11.77 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 174.7 / 195.7 | 100.4 / 109.1 | -11.36 | -8.24 | 84.7 |  |
|  |  | ss 125 C 1.08 V | 177.2 / 198.2 | 111.8 / 120.9 | -11.18 | -7.87 | 82.9 |  |
| 2 stages, taper 3, P/N 2.25 / 2.1 | 1.975 / 4.44, 5.92 / 12.425 | tt 25 C 1.20 V | 116.4 / 112.8 | 81.1 / 72.5 | +3.11 | +11.16 | 9.0 | 11.16 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 183.0 / 176.4 | 112.3 / 103.4 | +3.64 | +8.31 | 17.1 |  |
|  |  | ss 125 C 1.08 V | 185.0 / 179.1 | 124.5 / 115.0 | +3.20 | +7.92 | 16.8 |  |
| 2 stages, taper 3, P/N 2.25 / 2.3 | 1.975 / 4.44, 5.92 / 13.625 | tt 25 C 1.20 V | 114.1 / 116.2 | 76.6 / 73.7 | -1.80 | +3.95 | 11.4 | 3.95 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 179.1 / 181.6 | 106.0 / 105.0 | -1.36 | +0.87 | 14.8 |  |
|  |  | ss 125 C 1.08 V | 181.4 / 184.3 | 117.7 / 116.8 | -1.56 | +0.79 | 14.4 |  |
| 2 stages, taper 3, P/N 2.25 / 2.5 | 1.975 / 4.44, 5.92 / 14.80 | tt 25 C 1.20 V | 112.5 / 119.4 | 73.1 / 74.8 | -5.98 | -2.20 | 29.0 | 5.98 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 176.4 / 186.6 | 101.0 / 106.7 | -5.59 | -5.47 | 42.3 |  |
|  |  | ss 125 C 1.08 V | 179.0 / 189.3 | 112.4 / 118.5 | -5.62 | -5.28 | 41.4 |  |
| 2 stages, taper 3, P/N 2.5 / 2.1 | 1.975 / 4.94, 5.92 / 12.425 | tt 25 C 1.20 V | 117.5 / 108.5 | 81.6 / 71.5 | +8.03 | +13.22 | 30.4 | 13.22 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 184.8 / 169.7 | 113.0 / 101.8 | +8.50 | +10.40 | 50.3 |  |
|  |  | ss 125 C 1.08 V | 186.9 / 172.6 | 125.3 / 113.6 | +7.93 | +9.83 | 49.5 |  |
| 2 stages, taper 3, P/N 2.5 / 2.3 | 1.975 / 4.94, 5.92 / 13.625 | tt 25 C 1.20 V | 115.2 / 111.6 | 77.1 / 72.5 | +3.22 | +6.12 | 10.9 | 6.12 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 180.9 / 174.5 | 106.5 / 103.3 | +3.60 | +3.05 | 19.7 |  |
|  |  | ss 125 C 1.08 V | 183.3 / 177.4 | 118.4 / 115.2 | +3.25 | +2.80 | 19.5 |  |
| 2 stages, taper 3, P/N 2.5 / 2.5 | 1.975 / 4.94, 5.92 / 14.80 | tt 25 C 1.20 V | 113.6 / 114.6 | 73.6 / 73.6 | -0.88 | +0.07 | 5.9 | 3.21 (ss -40 C 1.08 V) |
|  |  | ss -40 C 1.08 V | 178.1 / 179.1 | 101.5 / 104.8 | -0.53 | -3.21 | 6.4 |  |
|  |  | ss 125 C 1.08 V | 180.8 / 182.1 | 113.1 / 116.8 | -0.72 | -3.18 | 6.1 |  |
| 2 stages, taper 3, P/N 2.75 / 2.1 | 1.975 / 5.43, 5.92 / 12.425 | tt 25 C 1.20 V | 118.7 / 105.0 | 82.2 / 70.8 | +12.25 | +14.84 | 48.3 | 14.84 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 186.6 / 164.4 | 113.6 / 100.7 | +12.64 | +12.04 | 78.1 |  |
|  |  | ss 125 C 1.08 V | 188.7 / 167.4 | 126.1 / 112.6 | +11.97 | +11.33 | 77.0 |  |
| 2 stages, taper 3, P/N 2.75 / 2.3 | 1.975 / 5.43, 5.92 / 13.625 | tt 25 C 1.20 V | 116.3 / 107.9 | 77.6 / 71.8 | +7.53 | +7.82 | 29.5 | 7.84 (ss -40 C 1.08 V) |
|  |  | ss -40 C 1.08 V | 182.6 / 168.8 | 107.1 / 102.1 | +7.84 | +4.78 | 48.5 |  |
|  |  | ss 125 C 1.08 V | 185.1 / 171.9 | 119.1 / 114.0 | +7.38 | +4.38 | 48.0 |  |
| 2 stages, taper 3, P/N 2.75 / 2.5 | 1.975 / 5.43, 5.92 / 14.80 | tt 25 C 1.20 V | 114.7 / 110.7 | 74.1 / 72.7 | +3.50 | +1.84 | 13.4 | 3.79 (ss -40 C 1.08 V) |
|  |  | ss -40 C 1.08 V | 179.8 / 173.2 | 102.1 / 103.5 | +3.79 | -1.41 | 23.5 |  |
|  |  | ss 125 C 1.08 V | 182.5 / 176.3 | 113.8 / 115.5 | +3.49 | -1.53 | 23.3 |  |
| 2 stages, taper 3, P/N 2.4 / 2.4 | 1.975 / 4.74, 5.92 / 14.20 | tt 25 C 1.20 V | 113.9 / 114.8 | 75.1 / 73.5 | -0.79 | +2.22 | 6.2 | 2.22 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 178.7 / 179.5 | 103.7 / 104.7 | -0.41 | -0.95 | 6.8 |  |
|  |  | ss 125 C 1.08 V | 181.2 / 182.3 | 115.4 / 116.6 | -0.62 | -0.99 | 6.6 |  |
| 2 stages, taper 3, P/N 2.4 / 2.45 | 1.975 / 4.74, 5.92 / 14.50 | tt 25 C 1.20 V | 113.5 / 115.6 | 74.2 / 73.7 | -1.83 | +0.70 | 10.5 | 2.53 (ss -40 C 1.08 V) |
|  |  | ss -40 C 1.08 V | 178.1 / 180.7 | 102.5 / 105.1 | -1.46 | -2.53 | 13.5 |  |
|  |  | ss 125 C 1.08 V | 180.6 / 183.6 | 114.1 / 117.0 | -1.62 | -2.50 | 13.1 |  |
| 2 stages, taper 3, P/N 2.5 / 2.4 | 1.975 / 4.94, 5.92 / 14.20 | tt 25 C 1.20 V | 114.4 / 113.1 | 75.3 / 73.0 | +1.15 | +3.05 | 2.4 | 3.05 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 179.4 / 176.7 | 104.0 / 104.1 | +1.51 | -0.12 | 6.5 |  |
|  |  | ss 125 C 1.08 V | 181.9 / 179.7 | 115.7 / 115.9 | +1.24 | -0.23 | 6.6 |  |
| 2 stages, taper 3, P/N 2.5 / 2.45 | 1.975 / 4.94, 5.92 / 14.50 | tt 25 C 1.20 V | 114.0 / 113.8 | 74.4 / 73.3 | +0.12 | +1.53 | 1.8 | 1.73 (ss 125 C 1.08 V) |
|  |  | ss -40 C 1.08 V | 178.8 / 177.9 | 102.7 / 104.5 | +0.47 | -1.69 | 0.0 |  |
|  |  | ss 125 C 1.08 V | 181.3 / 180.9 | 114.4 / 116.4 | +0.25 | -1.73 | 0.1 |  |
| 2 stages, taper 3, P/N 2.6 / 2.4 | 1.975 / 5.14, 5.92 / 14.20 | tt 25 C 1.20 V | 114.8 / 111.4 | 75.5 / 72.7 | +2.99 | +3.80 | 10.5 | 3.80 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 180.1 / 174.2 | 104.2 / 103.5 | +3.32 | +0.65 | 19.0 |  |
|  |  | ss 125 C 1.08 V | 182.7 / 177.2 | 116.0 / 115.4 | +3.01 | +0.47 | 18.9 |  |
| 2 stages, taper 3, P/N 2.6 / 2.45 | 1.975 / 5.14, 5.92 / 14.50 | tt 25 C 1.20 V | 114.4 / 112.2 | 74.6 / 72.9 | +1.96 | +2.30 | 6.3 | 2.30 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 179.5 / 175.4 | 102.9 / 103.9 | +2.29 | -0.92 | 12.6 |  |
|  |  | ss 125 C 1.08 V | 182.0 / 178.4 | 114.6 / 115.8 | +2.02 | -1.02 | 12.6 |  |
| 2 stages, taper 2, P/N 2.25 / 2.3 | 2.96 / 6.66, 5.92 / 13.625 | tt 25 C 1.20 V | 99.8 / 102.6 | 75.3 / 71.7 | -2.81 | +5.01 | 14.1 | 5.01 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 156.6 / 161.1 | 103.7 / 101.5 | -2.82 | +2.18 | 22.5 |  |
|  |  | ss 125 C 1.08 V | 158.5 / 164.0 | 115.3 / 114.0 | -3.44 | +1.13 | 24.5 |  |
| 2 stages, taper 2, P/N 2.25 / 2.45 | 2.96 / 6.66, 5.92 / 14.50 | tt 25 C 1.20 V | 98.1 / 104.5 | 72.0 / 72.2 | -6.35 | -0.31 | 27.0 | 6.90 (ss 125 C 1.08 V) |
|  |  | ss -40 C 1.08 V | 153.6 / 163.9 | 99.0 / 102.4 | -6.47 | -3.29 | 43.1 |  |
|  |  | ss 125 C 1.08 V | 155.7 / 166.9 | 110.2 / 114.9 | -6.90 | -4.13 | 44.6 |  |
| 2 stages, taper 2, P/N 2.5 / 2.3 | 2.96 / 7.395, 5.92 / 13.625 | tt 25 C 1.20 V | 101.1 / 99.6 | 76.1 / 71.5 | +1.47 | +6.21 | 2.6 | 6.21 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 158.6 / 156.5 | 104.6 / 101.0 | +1.34 | +3.46 | 3.1 |  |
|  |  | ss 125 C 1.08 V | 160.5 / 159.5 | 116.3 / 113.7 | +0.65 | +2.23 | 1.0 |  |
| 2 stages, taper 2, P/N 2.5 / 2.45 | 2.96 / 7.395, 5.92 / 14.50 | tt 25 C 1.20 V | 99.3 / 101.3 | 72.7 / 72.0 | -2.02 | +0.95 | 10.0 | 2.99 (ss 125 C 1.08 V) |
|  |  | ss -40 C 1.08 V | 155.5 / 159.1 | 99.8 / 101.8 | -2.27 | -1.96 | 17.0 |  |
|  |  | ss 125 C 1.08 V | 157.7 / 162.1 | 111.2 / 114.6 | -2.76 | -2.99 | 18.5 |  |
| 2 stages, taper 4, P/N 2.25 / 2.3 | 1.48 / 3.33, 5.92 / 13.625 | tt 25 C 1.20 V | 129.2 / 129.7 | 80.7 / 77.4 | -0.42 | +4.10 | 5.6 | 4.10 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 203.5 / 202.7 | 111.8 / 110.7 | +0.40 | +1.02 | 2.0 |  |
|  |  | ss 125 C 1.08 V | 205.8 / 204.5 | 124.3 / 122.3 | +0.64 | +1.61 | 1.7 |  |
| 2 stages, taper 4, P/N 2.25 / 2.45 | 1.48 / 3.33, 5.92 / 14.50 | tt 25 C 1.20 V | 128.4 / 132.7 | 78.5 / 78.5 | -3.29 | +0.02 | 19.2 | 3.29 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 202.3 / 207.3 | 108.7 / 112.2 | -2.43 | -3.16 | 22.7 |  |
|  |  | ss 125 C 1.08 V | 204.8 / 209.1 | 121.0 / 124.0 | -2.11 | -2.38 | 18.8 |  |
| 2 stages, taper 4, P/N 2.5 / 2.3 | 1.48 / 3.70, 5.92 / 13.625 | tt 25 C 1.20 V | 130.2 / 123.8 | 81.0 / 75.6 | +5.03 | +6.94 | 21.4 | 6.94 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 205.1 / 193.4 | 112.3 / 108.0 | +5.87 | +3.86 | 40.4 |  |
|  |  | ss 125 C 1.08 V | 207.5 / 195.7 | 124.9 / 119.6 | +5.88 | +4.28 | 42.9 |  |
| 2 stages, taper 4, P/N 2.5 / 2.45 | 1.48 / 3.70, 5.92 / 14.50 | tt 25 C 1.20 V | 129.5 / 126.6 | 78.9 / 76.6 | +2.22 | +2.96 | 8.6 | 3.20 (ss 125 C 1.08 V) |
|  |  | ss -40 C 1.08 V | 204.0 / 197.7 | 109.2 / 109.4 | +3.11 | -0.25 | 21.1 |  |
|  |  | ss 125 C 1.08 V | 206.4 / 199.9 | 121.6 / 121.1 | +3.20 | +0.37 | 23.7 |  |
| 4 stages, taper 2, P/N 2.5 / 2.3 | 0.74 / 1.85, 1.48 / 3.70, 2.96 / 7.395, 5.92 / 13.625 | tt 25 C 1.20 V | 182.9 / 178.4 | 68.6 / 65.1 | +2.50 | +5.19 | 14.2 | 5.19 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 288.5 / 279.8 | 95.7 / 93.3 | +3.06 | +2.55 | 28.3 |  |
|  |  | ss 125 C 1.08 V | 290.5 / 283.2 | 105.7 / 104.1 | +2.55 | +1.50 | 24.6 |  |
| 4 stages, taper 2, P/N 2.5 / 2.45 | 0.74 / 1.85, 1.48 / 3.70, 2.96 / 7.395, 5.92 / 14.50 | tt 25 C 1.20 V | 181.3 / 180.1 | 65.9 / 65.7 | +0.67 | +0.35 | 2.3 | 3.32 (ss 125 C 1.08 V) |
|  |  | ss -40 C 1.08 V | 285.7 / 282.3 | 91.8 / 94.1 | +1.18 | -2.50 | 9.3 |  |
|  |  | ss 125 C 1.08 V | 287.9 / 285.7 | 101.6 / 105.1 | +0.74 | -3.32 | 6.0 |  |
| 4 stages, taper 3, P/N 2.5 / 2.3 | 0.30 / 0.75, 0.66 / 1.65, 1.975 / 4.94, 5.92 / 13.625 | tt 25 C 1.20 V | 216.7 / 213.7 | 73.3 / 69.3 | +1.40 | +5.49 | 8.4 | 5.49 (tt 25 C 1.20 V) |
|  |  | ss -40 C 1.08 V | 345.2 / 339.0 | 102.0 / 99.3 | +1.82 | +2.67 | 18.7 |  |
|  |  | ss 125 C 1.08 V | 346.2 / 339.6 | 113.0 / 110.4 | +1.95 | +2.33 | 22.1 |  |
| 4 stages, taper 3, P/N 2.5 / 2.45 | 0.30 / 0.75, 0.66 / 1.65, 1.975 / 4.94, 5.92 / 14.50 | tt 25 C 1.20 V | 215.6 / 215.9 | 71.1 / 70.1 | -0.13 | +1.39 | 3.6 | 1.74 (ss 125 C 1.08 V) |
|  |  | ss -40 C 1.08 V | 343.4 / 342.4 | 98.8 / 100.5 | +0.29 | -1.63 | 0.1 |  |
|  |  | ss 125 C 1.08 V | 344.5 / 343.0 | 109.7 / 111.7 | +0.46 | -1.74 | 3.5 |  |

The slew mismatch at tt lies 3.2 points above that at ss for every sizing, so no sizing
matches the slews at both, and the best ones split them, +1.5 % at tt against -1.7 % at ss.
A step of 0.05 in the output stage's ratio moves the delay mismatch by about 1 point and the
slew mismatch by about 1.5 points. The same step in the first stage's ratio moves the delay
mismatch by about 1 point and the slews by 0.4. The chosen row, P/N 2.5 / 2.45 at a taper of
3, has the least worst figure (1.73 %). A taper of 2 is faster (99 ps at tt) but its best row
reaches 3.0 %. A taper of 4 puts 5.2 um of gate on IN against 6.9 um, but it is 14 ps slower
and its best row reaches 3.2 %. Four inverters match as well (1.74 % worst) at almost twice the
delay (216 ps at tt), which a ring of such buffers would add up, so the cell keeps two.

## The chosen cell on the schematic

The whole sign-off deck with the chosen sizing drawn in fingers, the kit cells from the kit's
stdcell SPICE netlist, from `python benches/clkbuf_sizing.py --chosen`:

| corner | rise / fall delay (ps) | rise / fall slew (ps) | delay mismatch (%) | slew mismatch (%) | IN slew rise / fall (ps) | DCD, chain of four (ps, % of 2 ns) | sg13g2_buf_8 delay / slew mismatch (%), DCD (ps) | ours over the kit's, delay / slew |
|---|---|---|---|---|---|---|---|---|
| tt 25 C 1.20 V, VDDL 0.25 V | 114.0 / 113.8 | 74.4 / 73.3 | +0.12 | +1.53 | 74.4 / 73.3 | 1.8, 0.090 | +3.55 / +24.10, 7.5 | 0.03 / 0.06 |
| ss -40 C 1.08 V, VDDL 0.25 V | 178.8 / 177.9 | 102.7 / 104.5 | +0.47 | -1.69 | 102.7 / 104.5 | 0.0, 0.002 | +3.78 / +18.84, 12.2 | 0.12 / 0.09 |
| ss 125 C 1.08 V, VDDL 0.25 V | 181.3 / 180.9 | 114.4 / 116.4 | +0.25 | -1.73 | 114.4 / 116.3 | 0.1, 0.006 | +2.77 / +18.97, 8.3 | 0.09 / 0.09 |
| sf -40 C 1.32 V, VDDL 0.25 V | 90.9 / 91.5 | 55.8 / 61.9 | -0.62 | -10.28 | 55.8 / 61.9 | 2.0, 0.101 | -0.32 / +8.75, 5.4 | 1.94 / 1.17 |

| corner | anchor rise / fall delay (ps) | anchor delay / slew mismatch (%) | sg13g2_buf_8 anchor rise / fall delay, rise / fall slew (ps) | energy per transition, ours / kit (fJ) | input capacitance, ours / kit (fF) | leakage IN low / high, ours (nW) | leakage IN low / high, kit (nW) | ngspice analysis (s) |
|---|---|---|---|---|---|---|---|---|
| tt 25 C 1.20 V, VDDL 0.25 V | 105.8 / 102.7 | +2.94 / +2.16 | 94.1 / 94.7, 86.5 / 69.6 | 54.0 / 32.9 | 13.66 / 9.69 | 1.02 / 0.735 | 0.762 / 0.484 | 6.9 |
| ss -40 C 1.08 V, VDDL 0.25 V | 164.7 / 159.4 | +3.25 / -1.00 | 146.5 / 148.6, 123.6 / 104.2 | 43.2 / 25.9 | 12.98 / 9.14 | 0.0326 / 0.0388 | 0.0242 / 0.0222 | 8.5 |
| ss 125 C 1.08 V, VDDL 0.25 V | 167.2 / 161.8 | +3.29 / -0.89 | 147.7 / 149.0, 133.0 / 112.2 | 42.8 / 25.6 | 12.97 / 9.11 | 6.46 / 3.75 | 4.2 / 2.47 | 7.5 |
| sf -40 C 1.32 V, VDDL 0.25 V | 84.8 / 82.4 | +2.93 / -8.00 | 73.6 / 76.2, 63.2 / 58.7 | 65.9 / 40.2 | 13.95 / 9.88 | 0.434 / 0.557 | 0.322 / 0.326 | 7.4 |

The cell draws 54 fJ per transition at tt against 33 fJ for sg13g2_buf_8, and its IN is
13.7 fF against 9.7 fF. Both follow from the wider PMOS that matches the edges.

Behind sg13g2_buf_2 (the anchor) our cell shows 2.9 to 3.3 % delay mismatch with the rise the
slower (3.9 to 5.0 % extracted), where the kit's buffer shows 0.6 to 1.4 % at tt and ss. The
kit's buffers are balanced for the rise-slow edge that the kit's cells make, ours for the
matched edge that it makes itself. A datasheet that shows the anchor figures should say so.

## Load range and input slews

A drive-8 clock buffer serves 20 fF to 500 fF. With the same load on every OUT of the chain,
the third buffer's IN carries the edges below, which are the edges of the ring's own clock at
that load (39 / 37 ps at 20 fF, 74 / 73 ps at 100 fF and 260 / 260 ps at 500 fF at tt).
Same command, drawn in fingers, at a 4 ns period for both loads because the chain at 500 fF
is slower than the 2 ns deck allows (see The bench):

| load | corner | rise / fall delay (ps) | rise / fall slew (ps) | delay mismatch (%) | slew mismatch (%) | IN slew rise / fall (ps) | DCD, chain of four (ps) | ours over the kit's, delay / slew |
|---|---|---|---|---|---|---|---|---|
| 20fF | tt 25 C 1.20 V | 79.7 / 77.7 | 39.3 / 37.0 | +2.52 | +5.94 | 39.3 / 37.0 | 6.2 | 0.34 / 0.68 |
|  | ss -40 C 1.08 V | 125.4 / 121.1 | 53.0 / 52.0 | +3.43 | +1.89 | 53.0 / 52.0 | 14.6 | 0.46 / 0.51 |
|  | ss 125 C 1.08 V | 127.2 / 121.7 | 60.3 / 57.8 | +4.41 | +4.33 | 60.3 / 57.8 | 19.9 | 0.74 / 0.71 |
|  | sf -40 C 1.32 V | 65.9 / 60.7 | 31.4 / 29.9 | +8.17 | +4.82 | 31.4 / 29.9 | 19.8 | 2.00 / 1.84 |
| 500fF | tt 25 C 1.20 V | 256.5 / 262.2 | 259.5 / 259.7 | -2.20 | -0.04 | 259.5 / 259.7 | 30.4 | 0.16 / 0.00 |
|  | ss -40 C 1.08 V | 414.9 / 426.0 | 366.0 / 373.2 | -2.65 | -1.94 | 366.0 / 373.2 | 54.5 | 0.21 / 0.08 |
|  | ss 125 C 1.08 V | 410.8 / 428.8 | 401.0 / 418.5 | -4.30 | -4.28 | 401.0 / 418.5 | 78.4 | 0.43 / 0.18 |
|  | sf -40 C 1.32 V | 196.3 / 217.5 | 188.3 / 225.2 | -10.21 | -17.83 | 188.3 / 225.2 | 89.8 | 2.39 / 1.45 |

At the ends of the range the delay mismatch stays under 4.5 % at the library corners, the
rise being the slower edge at 20 fF and the faster at 500 fF. At sf it reaches 8.2 % and
10.2 %. The rows hold the cell at 100 fF, the middle of the range.

## The extracted cell

The chosen widths and finger counts are written into the cell's schematic and intent, from
which `make build/extracted/nu_clkbuf_x8.spice` builds the layout and extracts it. The script
lays out and extracts the same sizing in a copy of the project, checks that the netlist is the
same, and runs it through the sign-off deck at every corner with the kit cells from the kit's
stdcell SPICE netlist (`python benches/clkbuf_sizing.py --extracted`).

The tables below are from `python benches/clkbuf_sizing.py --extracted --as-built`, which
runs the netlists of the script's last build in its copy without building again, because the
project's own build was running at the time. The chosen netlist is still the same as the
project's. Sources elsewhere in the project have changed since that build, so the script
reports both netlists as built from older sources, and the halved cell was not laid out again.

| corner | rise / fall delay (ps) | rise / fall slew (ps) | delay mismatch (%) | slew mismatch (%) | IN slew rise / fall (ps) | DCD, chain of four (ps, % of 2 ns) | sg13g2_buf_8 delay / slew mismatch (%), DCD (ps) | ours over the kit's, delay / slew |
|---|---|---|---|---|---|---|---|---|
| tt 25 C 1.20 V, VDDL 0.25 V | 111.0 / 110.1 | 75.0 / 75.0 | +0.86 | -0.05 | 75.0 / 75.0 | 1.8, 0.092 | +3.55 / +24.10, 7.5 | 0.24 / 0.00 |
| tt 25 C 1.20 V, VDDL 0.50 V | 111.0 / 110.1 | 75.0 / 75.0 | +0.86 | -0.05 | 75.0 / 75.0 | 1.8, 0.092 | +3.55 / +24.10, 7.5 | 0.24 / 0.00 |
| ss -40 C 1.08 V, VDDL 0.25 V | 176.4 / 174.7 | 104.1 / 107.2 | +0.97 | -2.86 | 104.1 / 107.2 | 3.9, 0.197 | +3.77 / +18.84, 12.2 | 0.26 / 0.15 |
| ss -40 C 1.08 V, VDDL 0.50 V | 176.4 / 174.7 | 104.1 / 107.2 | +0.97 | -2.86 | 104.1 / 107.2 | 3.9, 0.197 | +3.77 / +18.84, 12.2 | 0.26 / 0.15 |
| ss 125 C 1.08 V, VDDL 0.25 V | 178.9 / 177.6 | 116.0 / 119.8 | +0.75 | -3.25 | 116.0 / 119.8 | 4.1, 0.206 | +2.77 / +18.97, 8.3 | 0.27 / 0.17 |
| ss 125 C 1.08 V, VDDL 0.50 V | 178.9 / 177.6 | 116.0 / 119.8 | +0.75 | -3.25 | 116.0 / 119.8 | 4.1, 0.206 | +2.77 / +18.97, 8.3 | 0.27 / 0.17 |
| sf -40 C 1.32 V, VDDL 0.25 V | 87.8 / 88.3 | 55.7 / 63.4 | -0.56 | -12.92 | 55.7 / 63.4 | 1.3, 0.067 | -0.32 / +8.77, 5.4 | 1.76 / 1.47 |

| corner | anchor rise / fall delay (ps) | anchor delay / slew mismatch (%) | sg13g2_buf_8 anchor rise / fall delay, rise / fall slew (ps) | energy per transition, ours / kit (fJ) | input capacitance, ours / kit (fF) | leakage IN low / high, ours (nW) | leakage IN low / high, kit (nW) | ngspice analysis (s) |
|---|---|---|---|---|---|---|---|---|
| tt 25 C 1.20 V, VDDL 0.25 V | 103.2 / 98.6 | +4.60 / +0.68 | 94.1 / 94.7, 86.5 / 69.6 | 53.4 / 32.9 | 13.72 / 9.69 | 0.995 / 0.695 | 0.762 / 0.484 | 13.0 |
| tt 25 C 1.20 V, VDDL 0.50 V | 103.2 / 98.6 | +4.60 / +0.68 | 94.1 / 94.7, 86.5 / 69.6 | 53.4 / 32.9 | 13.72 / 9.69 | 0.995 / 0.695 | 0.762 / 0.484 | 8.4 |
| ss -40 C 1.08 V, VDDL 0.25 V | 163.4 / 155.4 | +5.00 / -2.16 | 146.5 / 148.6, 123.6 / 104.2 | 43.3 / 25.9 | 13.35 / 9.14 | 0.0302 / 0.0346 | 0.0242 / 0.0222 | 10.8 |
| ss -40 C 1.08 V, VDDL 0.50 V | 163.4 / 155.4 | +5.00 / -2.16 | 146.5 / 148.6, 123.6 / 104.2 | 43.3 / 25.9 | 13.35 / 9.14 | 0.0302 / 0.0346 | 0.0242 / 0.0222 | 14.2 |
| ss 125 C 1.08 V, VDDL 0.25 V | 165.5 / 157.8 | +4.78 / -2.31 | 147.7 / 149.0, 133.0 / 112.2 | 43.2 / 25.6 | 13.30 / 9.11 | 6.45 / 3.74 | 4.2 / 2.47 | 13.7 |
| ss 125 C 1.08 V, VDDL 0.50 V | 165.5 / 157.8 | +4.78 / -2.31 | 147.7 / 149.0, 133.0 / 112.2 | 43.2 / 25.6 | 13.30 / 9.11 | 6.45 / 3.74 | 4.2 / 2.47 | 12.9 |
| sf -40 C 1.32 V, VDDL 0.25 V | 82.0 / 78.9 | +3.85 / -10.58 | 73.6 / 76.2, 63.2 / 58.7 | 64.6 / 40.2 | 13.88 / 9.88 | 0.401 / 0.493 | 0.322 / 0.326 | 12.2 |

`signoff sim signoff/nushift.toml clkbuf_edges -j 2 --out build/study/clkbuf_signoff_sim_2n`,
which extracts sg13g2_buf_2 and sg13g2_buf_8 from the kit's stdcell layout, gives the same
figures of our cell to 0.01 points (delay mismatch 0.86, 0.97 and 0.75 %, slew mismatch 0.06,
2.86 and 3.25 %, DCD 1.84, 3.93 and 4.13 ps at tt, ss -40 C and ss 125 C). It runs the three
0.25 V corners only, the ones that the rows name. Its kit buffer differs a little from the
kit's schematic: 4.02 / 22.85 %, 3.78 / 17.49 % and 3.04 / 17.66 % delay / slew mismatch in the
chain, and 95.9 / 96.0 ps anchor delay at tt. The `--out` folder keeps the run away from the
project's own sign-off folder.

## Proposed limits

The reasons quote the extracted cell's figures above, from
`python benches/clkbuf_sizing.py --extracted --as-built` and the `signoff sim` run. The 2 ns
period left every one of them as it was at 4 ns.

| row | figure | limit | reason |
|---|---|---|---|
| nu_clkbuf_x8_delay_mismatch | `clkbuf_edges.nu_clkbuf_x8_delay_mismatch_pct` | max 3 % | the extracted cell's worst corner is ss -40 C at 0.97 % (sf 0.56 %), and 2 points of margin leave room for layout changes, since the extraction alone moved it by up to 0.8 points |
| nu_clkbuf_x8_slew_mismatch | `clkbuf_edges.nu_clkbuf_x8_slew_mismatch_pct` | max 15 % | the worst corner is sf at 12.9 %, a process skew that no sizing of the sweep matched together with tt and ss, plus 2 points as above; the library corners reach 3.3 % |
| nu_clkbuf_x8_dcd_chain4 | `clkbuf_edges.nu_clkbuf_x8_dcd_chain4_ps` | max 10 ps | four buffers at 100 fF add at most 4.1 ps (ss 125 C), so the margin is 5.9 ps; four of the kit's buffers add 10.1 ps at their best corner under signoff (tt; 10.1 to 13.2 ps at the library corners), so a ring of ours spreads the duty cycle no more than a ring of the kit's |
| nu_clkbuf_x8_delay_mismatch_over_kit (stretch) | `clkbuf_edges.nu_clkbuf_x8_delay_mismatch_over_kit` | max 1 | ours against sg13g2_buf_8 in the same run: 0.21 to 0.27 at the library corners; at sf it is 1.76, where the fast PMOS brings the kit's rise-slow buffer to 0.32 % |
| nu_clkbuf_x8_slew_mismatch_over_kit (stretch) | `clkbuf_edges.nu_clkbuf_x8_slew_mismatch_over_kit` | max 1 | as above: 0.003 to 0.18 at the library corners, 1.47 at sf |

The sf corner is not yet a corner of the library, so signoff judges the rows at the six
corners of the limits file. Once sf joins, the two stretch rows will show it as a miss, which
they may since they gate nothing.

## The fault clkbuf_x8_pmos_halved

The fault draws XMP2 at half its width (7.25 um) in the same five fingers (1.45 um each).
The rise of OUT slows by about a third and its fall speeds up by about a tenth, because a now
carries half the PMOS gate and XMP2 fights XMN2 less. The delay mismatch moves by 35 to 41
points at every corner, so it fails the 3 % row at each of them, by at least 32 points.
Drawn in fingers, from `python benches/clkbuf_sizing.py --chosen`:

| corner | clean: rise / fall delay (ps) | clean: delay mismatch (%) | halved: rise / fall delay (ps) | halved: delay mismatch (%) | moved by (points) | halved: slew mismatch (%) |
|---|---|---|---|---|---|---|
| tt 25 C 1.20 V, VDDL 0.25 V | 114.0 / 113.8 | 0.12 | 142.2 / 94.7 | 40.07 | +39.96 | 58.96 |
| ss -40 C 1.08 V, VDDL 0.25 V | 178.8 / 177.9 | 0.47 | 227.2 / 148.9 | 41.63 | +41.16 | 57.47 |
| ss 125 C 1.08 V, VDDL 0.25 V | 181.3 / 180.9 | 0.25 | 225.6 / 151.5 | 39.30 | +39.05 | 55.33 |
| sf -40 C 1.32 V, VDDL 0.25 V | 90.9 / 91.5 | 0.62 | 109.9 / 76.6 | 35.71 | +35.09 | 43.65 |

Laid out and extracted in a copy of the project, from
`python benches/clkbuf_sizing.py --extracted`:

| corner | clean: rise / fall delay (ps) | clean: delay mismatch (%) | halved: rise / fall delay (ps) | halved: delay mismatch (%) | moved by (points) | halved: slew mismatch (%) |
|---|---|---|---|---|---|---|
| tt 25 C 1.20 V, VDDL 0.25 V | 111.0 / 110.1 | 0.86 | 145.8 / 96.5 | 40.70 | +39.84 | 58.74 |
| tt 25 C 1.20 V, VDDL 0.50 V | 111.0 / 110.1 | 0.86 | 145.8 / 96.5 | 40.70 | +39.84 | 58.74 |
| ss -40 C 1.08 V, VDDL 0.25 V | 176.4 / 174.7 | 0.97 | 235.6 / 153.7 | 42.08 | +41.11 | 57.27 |
| ss -40 C 1.08 V, VDDL 0.50 V | 176.4 / 174.7 | 0.97 | 235.6 / 153.7 | 42.08 | +41.11 | 57.27 |
| ss 125 C 1.08 V, VDDL 0.25 V | 178.9 / 177.6 | 0.75 | 233.9 / 156.3 | 39.75 | +39.01 | 55.03 |
| ss 125 C 1.08 V, VDDL 0.50 V | 178.9 / 177.6 | 0.75 | 233.9 / 156.3 | 39.75 | +39.01 | 55.03 |
| sf -40 C 1.32 V, VDDL 0.25 V | 87.8 / 88.3 | 0.56 | 112.2 / 77.7 | 36.32 | +35.75 | 43.42 |

## Run times

The bench runs at a 2 ns period, the sweep and the load range at 4 ns. Every run was on the
machine that the project's build shared at the time.

| run | time | how it was run |
|---|---|---|
| the sign-off deck, ngspice analysis per corner, through `nushift.spice` with the kit's stdcell SPICE netlist | 8.4 to 14.2 s (20.1 to 25.1 s at 4 ns) | `python benches/clkbuf_sizing.py --extracted --as-built`, 2 runs at once |
| the same under signoff, which extracts the kit buffers from their layout (22 devices in each sg13g2_buf_8) | 28.0 to 31.7 s a corner, 1 min 8 s wall for the three 0.25 V corners (44.2 to 50.9 s a corner at 4 ns, and 2 min 40 s for six corners) | `signoff sim signoff/nushift.toml clkbuf_edges -j 2 --out build/study/clkbuf_signoff_sim_2n` |
| the period check, four corners at each period | 1 min 11 s wall | `python benches/clkbuf_sizing.py --period 4n`, 2 runs at once |
| the sweep, 30 sizings at three corners | 3 min 33 s wall | `python benches/clkbuf_sizing.py`, 2 runs at once |
| the chosen sizing, both forms, the load range and the fault | 1 min 52 s wall | `python benches/clkbuf_sizing.py --chosen` |
| the extracted cell and fault at every corner, not built again | 1 min 49 s wall | `python benches/clkbuf_sizing.py --extracted --as-built` |
| the step check at sf, one run after the other | 50 s wall | `python benches/clkbuf_sizing.py --step sf_m40C_1v32_vddl0v25` |
| `tests/test_clkbuf_edges_bench.py` and `tests/test_clkbuf_sizing.py` | 17.8 s | `.venv/bin/python -m pytest tests/test_clkbuf_edges_bench.py tests/test_clkbuf_sizing.py` |

The bench's figures at the VDDL 0.50 V corners equal those at 0.25 V, because no device of the
deck runs from VDDL. The rows therefore name the three 0.25 V corners only, with that reason,
and `signoff sim` now runs the bench at those three instead of six.
