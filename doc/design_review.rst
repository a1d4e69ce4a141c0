Cases from a second review of the plan
======================================

Three cases found by reading the plan and the specification (issue "Cases from a second
review of the plan"). Cases 1 and 2 were run as the shortest simulation that shows them, on the
schematic of nu_lc_tcm's first sizing (commands and tables in
``docs/study/tcm_first_sizing.md``), and case 2 also on the extracted layout by ``signoff run``
(``build/signoff/nushift/spec/values.csv``). Case 3 needs a view not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - case
     - what it says
     - what the run shows
     - where it stands
   * - 1
     - No corner sets a slow NMOS against a strong pull-up, so a half-latch converter
       (nu_lc_ptsm, nu_lc_thl) sized to just flip at ss could stick on a die with slow NMOS
       and fast PMOS at -40 C and a high VDDH.
     - The kit's corner library has ``mos_sf`` (slow n, fast p). The TCM, whose pull-up is a
       mirror fed by its own NMOS, still converts there at -40 C, VDDL 0.25 V, VDDH 1.32 V
       (rise 6.56 us, fall 2.23 us). The half-latch cells are not drawn yet, so the case is
       not simulated on them.
     - Not built yet. The rule is written into the planned cells' description
       (``docs/study/topologies.md``, "Rules for the half-latch cells"): they are sized and
       judged at ``sf_m40C_1v32_vddl0v25`` too. Listed in ``signoff/pending``.
   * - 2
     - The x1 output stage cannot match edges that the core leaves unmatched, and no row
       checks rise/fall matching before release 3.
     - The case holds. On the schematic the first sizing balanced the edges at tt (rise
       126.6 ns, fall 128.3 ns) and at ss, -40 C (31.1 us, 33.0 us), but at slow n, fast p,
       -40 C, 1.32 V they differ by a factor of 2.9 (6.56 us against 2.23 us). On the
       extracted layout (``signoff run``) the falling edge is the slower one at the three
       250 mV corners and at ss, -40 C, 0.50 V: delay mismatch 45.6 % at tt, 53.0 % at ss,
       -40 C, 40.6 % at ss, 125 C, and 37.6 % at ss, -40 C, 0.50 V. The extraction adds
       2.9 fF between IN and inb, which slows inb's rise. No output stage repairs that.
     - Still open, listed. A release-1 row now measures delay and slew mismatch at every
       corner on the extracted netlist (``benches/edges.sp``, rows ``delay_mismatch`` and
       ``slew_mismatch`` in the limits file, checked against an ideal stand-in in
       ``tests/test_edges_bench.py``); the four corners that miss stand in
       ``signoff/pending`` with their figures. The sizing study sizes the core to these rows
       on the extracted netlist.
   * - 3
     - Liberty with delay and slew tables only lets timing analysis accept a clock whose half
       period is shorter than the converter's edge, which the converter swallows.
     - Not simulated: the Liberty view is not built yet.
     - Not built yet. The rule is written into the Liberty plan of ``docs/study/topologies.md``
       ("Views the converters carry"): min_pulse_width_high and _low per corner, measured as
       the shortest IN pulses that give OUT a full swing, also in the datasheet. Listed in
       ``signoff/pending``.
