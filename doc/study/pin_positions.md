# Pin positions of nu_lc_tcm

OpenROAD's `check_ip` wants every signal pin of a block on one track pattern. With the kit's
OpenROAD platform laying Metal2 at 0.42 um and our columns on the 0.48 um grid, IN and OUT then
have to be a multiple of 3.36 um apart. nu_lc_tcm has them 7.68 um apart (IN 6.72 um, OUT
14.40 um), so `check_ip` reports CHK-0030 for it. We tried moving the pins onto such a pair,
and every pair we tried costs the sized cell an edge row, so the TCM keeps its pins and the
warning stands in `signoff/pending`.

The sized cell's edges at 250 mV depend on where its wiring runs, because node y is driven by
subthreshold current. On the layout with IN at 6.72 um and OUT at 14.40 um, Magic extracts
2.23 fF between OUT and y. OUT follows y, so that capacitance helps y through the end of its
swing. Moving the pins to 7.20 and 17.28 um, which the router liked best by its own load
estimate, left 0.44 fF between the two and took the slew mismatch at tt, 25 C, 250 mV from
18.5 % to 65.0 % (the limit is 20 %). The sizing study chose its widths on the first layout, so
its margin on that row (18.5 % against 20 %) is that layout's.

## Results

Each row pair is one layout, built from the committed schematic and intent with only the pin
positions changed, extracted by `signoff extract`, and simulated with the edge bench at every
corner and the 1 MHz bench at tt, 25 C, 250 mV. A miss is marked against the edge rows' limits
(delay mismatch 10 %, slew mismatch 20 %). The first pair is the committed one; the pairs 6.72
um apart start at 7.68 um, and the pairs 10.08 um apart at 4.80 um, because pairs further left
could not be placed.

| IN, OUT (um) | figure | tt_025C_1v20_vddl0v25 | tt_025C_1v20_vddl0v50 | ss_m40C_1v08_vddl0v25 | ss_m40C_1v08_vddl0v50 | ss_125C_1v08_vddl0v25 | ss_125C_1v08_vddl0v50 |
|---|---|---|---|---|---|---|---|
| 6.72, 14.40 | delay mismatch (%) | 5.9 | 9.4 | 3.2 | 18.9 (miss) | 6.3 | 14.8 (miss) |
| 6.72, 14.40 | slew mismatch (%) | 18.5 | 13.3 | 8.5 | 4.4 | 15.3 | 12.7 |
| 6.72, 14.40 | energy per 1 MHz cycle at tt_025C_1v20_vddl0v25 (fJ) | 411.3 | | | | | |
| 7.68, 14.40 | delay mismatch (%) | 3.2 | 9.4 | 5.3 | 19.0 (miss) | 4.4 | 15.0 (miss) |
| 7.68, 14.40 | slew mismatch (%) | 15.3 | 12.1 | 162.9 (miss) | 3.6 | 13.5 | 11.4 |
| 7.68, 14.40 | energy per 1 MHz cycle at tt_025C_1v20_vddl0v25 (fJ) | 419.1 | | | | | |
| 8.16, 14.88 | delay mismatch (%) | 7.6 | 9.3 | 1.2 | 19.2 (miss) | 7.4 | 14.6 (miss) |
| 8.16, 14.88 | slew mismatch (%) | 28.9 (miss) | 13.6 | 14.1 | 6.7 | 20.9 (miss) | 13.3 |
| 8.16, 14.88 | energy per 1 MHz cycle at tt_025C_1v20_vddl0v25 (fJ) | 429.9 | | | | | |
| 8.64, 15.36 | delay mismatch (%) | 5.8 | 9.4 | 3.3 | 19.0 (miss) | 6.2 | 14.8 (miss) |
| 8.64, 15.36 | slew mismatch (%) | 21.8 (miss) | 13.5 | 10.0 | 5.1 | 17.4 | 13.1 |
| 8.64, 15.36 | energy per 1 MHz cycle at tt_025C_1v20_vddl0v25 (fJ) | 413.4 | | | | | |
| 4.80, 14.88 | delay mismatch (%) | 10.1 (miss) | 9.6 | 0.4 | 18.9 (miss) | 9.1 | 15.0 (miss) |
| 4.80, 14.88 | slew mismatch (%) | 13.1 | 14.1 | 5.5 | 6.0 | 7.3 | 13.5 |
| 4.80, 14.88 | energy per 1 MHz cycle at tt_025C_1v20_vddl0v25 (fJ) | 594.0 | | | | | |
| 5.28, 15.36 | delay mismatch (%) | 6.3 | 9.3 | 2.7 | 18.9 (miss) | 6.6 | 14.7 (miss) |
| 5.28, 15.36 | slew mismatch (%) | 21.9 (miss) | 12.6 | 10.3 | 5.6 | 17.5 | 12.1 |
| 5.28, 15.36 | energy per 1 MHz cycle at tt_025C_1v20_vddl0v25 (fJ) | 414.5 | | | | | |
| 5.76, 15.84 | delay mismatch (%) | 6.2 | 9.3 | 2.8 | 19.0 (miss) | 6.5 | 14.8 (miss) |
| 5.76, 15.84 | slew mismatch (%) | 21.9 (miss) | 13.3 | 10.1 | 5.7 | 17.7 | 13.0 |
| 5.76, 15.84 | energy per 1 MHz cycle at tt_025C_1v20_vddl0v25 (fJ) | 412.9 | | | | | |
| 6.24, 16.32 | delay mismatch (%) | 5.4 | 9.4 | 3.6 | 19.2 (miss) | 5.9 | 14.8 (miss) |
| 6.24, 16.32 | slew mismatch (%) | 23.4 (miss) | 13.0 | 11.1 | 6.7 | 19.3 | 12.9 |
| 6.24, 16.32 | energy per 1 MHz cycle at tt_025C_1v20_vddl0v25 (fJ) | 409.7 | | | | | |
| 6.72, 16.80 | delay mismatch (%) | 6.0 | 9.5 | 4.2 | 19.3 (miss) | 6.2 | 15.1 (miss) |
| 6.72, 16.80 | slew mismatch (%) | 24.5 (miss) | 11.7 | 10.3 | 12.9 | 19.8 | 12.2 |
| 6.72, 16.80 | energy per 1 MHz cycle at tt_025C_1v20_vddl0v25 (fJ) | 505.2 | | | | | |
| 7.20, 17.28 | delay mismatch (%) | 8.0 | 9.1 | 0.3 | 19.7 (miss) | 7.8 | 14.5 (miss) |
| 7.20, 17.28 | slew mismatch (%) | 65.0 (miss) | 12.4 | 52.3 (miss) | 15.9 | 42.4 (miss) | 13.1 |
| 7.20, 17.28 | energy per 1 MHz cycle at tt_025C_1v20_vddl0v25 (fJ) | 484.9 | | | | | |

Made by `python benches/pin_sweep.py -j 4 6.72/14.40 7.68/14.40 8.16/14.88 8.64/15.36
4.80/14.88 5.28/15.36 5.76/15.84 6.24/16.32 6.72/16.80 7.20/17.28` on 2026-12-20.

## What follows

- nu_lc_tcm keeps IN at 6.72 um and OUT at 14.40 um. Its delay mismatch misses at both 0.50 V
  slow corners with every pin pair, as it did before.
- nu_lc_pccm4, which is not yet sized on its extracted netlist, has its pins 10.08 um apart
  (6.72 and 16.80 um), so its sizing is done with pins that `check_ip` accepts.
- Aligning the TCM's pins belongs in its next sizing, with the pin positions as one more
  parameter of the sweep.
