# nu_lc_tcm: first sizing

A first sizing that converts at VDDL = 0.25 V at tt and at ss, -40 C, with edges as short and as
even as a few sweeps give. The full sizing study (energy, input load, more corners) comes later.
Topology and device roles: `doc/study/topologies.md`.

## Bench

`benches/tcm_convert.sp`: IN is a pulse from 0 to VDDL with 10 ns edges, OUT drives 10 fF, and
everything is measured on the second cycle. Delay runs from IN at 50 % of VDDL to OUT at 50 % of
VDDH. A run counts as converted when OUT passes 10 % and 90 % of VDDH in each half period and
both delays are shorter than the half period (so OUT = IN). `benches/tcm_sweep.py` writes a copy
of the bench and the cell variant into its own folder under /tmp for each run and runs them
through `nushift.spice`, which gives each run folder a `.spiceinit` with the kit's `osdi` lines
and one ngspice thread; three runs go at a time (`--jobs`). When the sweep was first run, each
folder took the kit's own `.spiceinit` and the runs went one per core; the table below is the
same under both.

| corner (sweep name) | section of cornerMOSlv.lib | temp | VDDH | period | max step |
|---|---|---|---|---|---|
| tt_025C_1v20 | mos_tt | 25 C | 1.20 V | 4 us | 0.2 ns |
| ss_m40C_1v08 | mos_ss | -40 C | 1.08 V | 400 us | 10 ns |
| sf_m40C_1v32 | mos_sf (kit: "Slow n, Fast p") | -40 C | 1.32 V | 400 us | 4 ns |

Step check: with the ss step cut to 4 ns (only `CORNERS` edited), the chosen sizing's delays
moved by less than 0.01 % and its slews by less than 0.4 % (132.2 / 137.7 ns against
132.7 / 138.1 ns).

## Sweep, VDDL 0.25 V

Command, from the repository root (about 85 s on 8 cores when one run went per core):

    python3 benches/tcm_sweep.py

Widths in um, every l = 0.13 um; delays in ns.

| sizing | XMPI | XMNI | XMN1 | XMN2 | XMP1 | XMP2 | XMN3 | XMP3 | XMN4 | XMP4 | tt rise | tt fall | tt converted | ss -40 C rise | ss -40 C fall | ss -40 C converted |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| start | 0.50 | 0.50 | 2.00 | 2.00 | 0.50 | 0.50 | 0.74 | 1.12 | 0.74 | 1.12 | 266.4 | 433.6 | yes | 77981.2 | 97874.3 | yes |
| mirror_x4 | 0.50 | 0.50 | 1.00 | 1.00 | 0.30 | 1.20 | 0.74 | 1.12 | 0.74 | 1.12 | 110.2 | 527.1 | yes | 12881.2 | 149055.1 | yes |
| inv_1.0/1.5 | 1.00 | 1.50 | 1.00 | 2.00 | 0.30 | 1.20 | 0.74 | 1.12 | 0.74 | 1.12 | 90.7 | 354.6 | yes | 18418.1 | 95255.5 | yes |
| inv_3/1.5_k3 | 3.00 | 1.50 | 1.00 | 3.00 | 0.30 | 0.90 | 0.30 | 1.12 | 0.74 | 1.12 | 150.8 | 176.2 | yes | 33448.0 | 47757.2 | yes |
| inv_3/1.5_k2 | 3.00 | 1.50 | 2.00 | 3.00 | 0.30 | 0.60 | 0.30 | 0.60 | 0.74 | 1.12 | 118.5 | 168.3 | yes | 27046.5 | 45083.7 | yes |
| inv_4.5/1.5 | 4.50 | 1.50 | 2.00 | 3.00 | 0.30 | 0.60 | 0.30 | 0.30 | 0.74 | 1.12 | 118.3 | 142.5 | yes | 28449.5 | 37083.2 | yes |
| inv_6/3 | 6.00 | 3.00 | 2.00 | 3.00 | 0.30 | 0.60 | 0.30 | 0.30 | 0.74 | 1.12 | 63.2 | 138.1 | yes | 12782.5 | 36006.4 | yes |
| inv_6/1.5_n2_1.5 | 6.00 | 1.50 | 2.00 | 1.50 | 0.30 | 0.60 | 0.30 | 0.30 | 0.74 | 1.12 | 68.3 | 153.9 | yes | 17889.7 | 39313.2 | yes |
| inv_6/2_n1_2.5 | 6.00 | 2.00 | 2.50 | 3.00 | 0.30 | 0.60 | 0.30 | 0.30 | 0.74 | 1.12 | 84.6 | 131.8 | yes | 19425.6 | 34019.7 | yes |
| inv_6/1.5_k1.5 | 6.00 | 1.50 | 2.00 | 3.00 | 0.30 | 0.45 | 0.30 | 0.30 | 0.74 | 1.12 | 142.0 | 125.1 | yes | 34207.4 | 32276.7 | yes |
| inv_9/2_k1 | 9.00 | 2.00 | 3.00 | 3.00 | 0.30 | 0.30 | 0.30 | 0.30 | 0.74 | 1.12 | 119.2 | 110.6 | yes | 27834.0 | 28293.6 | yes |
| **chosen** | 6.00 | 1.50 | 2.00 | 3.00 | 0.30 | 0.60 | 0.30 | 0.30 | 0.74 | 1.12 | 126.6 | 128.3 | yes | 31082.4 | 32996.9 | yes |

The rows are picked from three earlier ss-only grids run on the same bench and functions
(input inverter 1.5 to 9 um PMOS and 1 to 3 um NMOS, XMN2 1.5 to 4.5 um, XMN1 1 to 3 um, mirror
gain 1 to 4, XMN3/XMP3 0.15 to 1.12 um); the rows above carry every figure quoted here.
What the rows show:

| finding | rows |
|---|---|
| At ss, -40 C the VDDL inverter sets both edges: it drives XMN2's gate at 250 mV. While inb is still high XMN2 fights the mirror (rising edge); until inb is high XMN2 cannot pull y down (falling edge). | start, inv_1.0/1.5 |
| A high mirror gain speeds the rising edge and slows the falling one, because XMN2 must sink XMP2's current while x recovers. | mirror_x4, inv_3/1.5_k3 |
| The falling edge follows the inverter's PMOS (XMPI): 45 us at 3 um, 37 us at 4.5 um, 32 to 34 us at 6 um, 28 us at 9 um. | inv_3.., inv_4.5.., inv_6.., inv_9.. |
| The rising edge follows XMNI and XMN1; at XMPI 6 um, XMNI 1.5 um and gain 2 the two edges meet. | inv_6/3, inv_6/2_n1_2.5, chosen |
| A smaller XMN2 slows the falling edge more than it helps the rising one. | inv_6/1.5_n2_1.5 |

**Chosen**: the last row. It is the most even of the rows at both corners (rise/fall 0.99 at tt,
0.94 at ss), with 9.5 um of gate on IN. `inv_9/2_k1` is 14 % faster at ss but puts 14 um of gate
on IN, and its XMN1, which sets the mirror current that flows while IN is high, is 3 um against
2 um; that trade is left to the sizing study.

## Chosen sizes

All l = 0.13 um, ng = 1, m = 1 in the schematic; fingers are drawn as parallel devices.

| device | role | w (um) | fingers |
|---|---|---|---|
| XMPI | VDDL inverter PMOS, bulk VDDL | 6.00 | 2 x 3.00 |
| XMNI | VDDL inverter NMOS | 1.50 | 1 x 1.50 |
| XMN1 | MNz1, gate IN, drain x | 2.00 | 1 x 2.00 |
| XMN2 | MNz2, gate inb, drain y | 3.00 | 1 x 3.00 |
| XMP1 | MPx1, mirror diode on x | 0.30 | 1 x 0.30 |
| XMP2 | MPx2, mirror output into y | 0.60 | 1 x 0.60 |
| XMN3 / XMP3 | inverter y -> yb, VDDH | 0.30 / 0.30 | 1 / 1 |
| XMN4 / XMP4 | inverter yb -> OUT, x1 drive (sg13g2_inv_1) | 0.74 / 1.12 | 1 / 1 |

Total gate width 15.86 um, by band:

| band | devices | gate width (um) |
|---|---|---|
| NMOS, VSS | XMNI XMN1 XMN2 XMN3 XMN4 | 7.54 |
| PMOS, VDDL | XMPI | 6.00 |
| PMOS, VDDH | XMP1 XMP2 XMP3 XMP4 | 2.32 |

## Reviewer runs

### Edge mismatch at ss, -40 C, and the slow-NMOS, fast-PMOS corner

Command:

    python3 benches/tcm_sweep.py --chosen --corners ss_m40C_1v08 sf_m40C_1v32 --detail

and, for tt as context, `python3 benches/tcm_sweep.py --chosen --corners tt_025C_1v20 --detail`.
VDDL 0.25 V throughout.

| corner | rise delay (ns) | fall delay (ns) | rise - fall (ns) | rise / fall | OUT slew rise, 10-90 (ns) | OUT slew fall, 90-10 (ns) | converted |
|---|---|---|---|---|---|---|---|
| tt, 25 C, 1.20 V | 126.6 | 128.3 | -1.7 | 0.987 | 2.1 | 2.0 | yes |
| ss, -40 C, 1.08 V | 31082.4 | 32996.9 | -1914.5 | 0.942 | 132.7 | 138.1 | yes |
| sf, -40 C, 1.32 V | 6561.4 | 2234.5 | 4326.9 | 2.936 | 48.1 | 35.6 | yes |

In every run OUT reached 0.00 V and VDDH (1.08, 1.20 and 1.32 V) in each half period.

- ss, -40 C: the edges differ by 1.9 us in 33 us (6 %). OUT's own slews are 0.13 to 0.14 us: the
  x1 stage switches fast once y crosses its threshold; all the delay is in the core.
- sf, -40 C, VDDH 1.32 V (mos_sf is "Slow n, Fast p" in the kit's corner library; a device probe
  below shows NMOS 0.23 times and PMOS 3.6 times their tt current at -40 C): the TCM still
  converts, faster than at ss, but the rising edge is 2.9 times the falling edge. The fast PMOS
  (XMPI) raises inb quickly; the slow NMOS (XMNI, XMN1) set the rising edge. The sizing is
  balanced for tt and ss only; the mos_fs corner was not run. Matched edges across the process
  skews are the work of the sizing study and of release 3.

## Cross-check against device currents

In subthreshold every edge scales as C V / I, so the ss/tt ratio of the delays should sit close
to the ss/tt ratio of device current at 250 mV, a little lower because VDDH is 10 % lower at ss.
Device currents per um, |Vgs| = |Vds| = 0.25 V, l = 0.13 um, from this deck run in a folder with
the kit's `.spiceinit` (PDK=ihp-sg13g2), once per section and temperature
(`ngspice -b ids.sp` after setting the `.lib` and `.temp` lines):

    sg13_lv device current per um at |Vgs| = |Vds| = 0.25 V
    .lib cornerMOSlv.lib mos_tt
    .temp 25
    VN dn 0 0.25
    VP sp 0 0.25
    XN dn dn 0 0 sg13_lv_nmos w=1u l=0.13u
    XP 0 0 sp sp sg13_lv_pmos w=1u l=0.13u
    .control
    set num_threads=1
    op
    let n_pa_per_um = -i(vn)*1e12
    let p_pa_per_um = -i(vp)*1e12
    echo "n_pa_per_um = $&n_pa_per_um"
    echo "p_pa_per_um = $&p_pa_per_um"
    .endc
    .end

| section, temp | NMOS (pA/um) | PMOS (pA/um) |
|---|---|---|
| mos_tt, 25 C | 7453 | 10529 |
| mos_tt, -40 C | 606 | 839 |
| mos_ss, -40 C | 26.7 | 36.8 |
| mos_sf, -40 C | 137 | 3028 |

| ratio tt 25 C / ss -40 C | value |
|---|---|
| NMOS current | 279 |
| PMOS current | 286 |
| chosen rise delay (31082.4 / 126.6) | 246 |
| chosen fall delay (32996.9 / 128.3) | 257 |

The delay ratios sit 8 to 14 % under the current ratios, as expected; a factor of 2 or a swapped
edge would show.

## Left for the sizing study

| item | state after this sizing |
|---|---|
| energy per cycle, static power | not measured here; while IN is high XMN1 and XMP1 carry the mirror current continuously |
| input load | 9.5 um of gate on IN (XMPI 6, XMN1 2, XMNI 1.5), driven by 250 mV logic |
| process skew | sf at -40 C: rise/fall 2.9; fs not run |
| VDDL 0.5 V, ss 125 C | not run |
