=======================
TROQ design failure log
=======================

Each note records a failure met while designing, its cause and its fix. Figures are from
the schematic, at tt unless stated, from direct ngspice runs of the bench decks named.

1. Coupler gates merged with the tank
=====================================

The first osc run showed a wrong-sequence state that never recovered, and the series gate
resistors made no difference to it. SPICE node names are not case-sensitive, so the
internal gate nodes ``gp`` and ``gn`` of ``troq_coupler`` were the ports ``GP`` and ``GN``.
The couplers were DC-coupled to the other tank, and the bias resistor ran from the tank to
VBC. The same slip shorted the VBC replica to its isolating resistor in ``troq_bias``.
The internal nodes were renamed (``gatep``, ``gaten``, ``vbcr``). Every cell now keeps
internal node names apart from its port names.

2. Reference diode not on NB
============================

The tails ran at about half current (3.3 mA from VDD in the first operating point)
because ``troq_bias`` had an NB port that nothing inside drove. The reference diode now
sits on NB, fed from the IREF pin through a 2 kohm filter resistor.

3. Bimodal locking at full amplitude
====================================

With 1 kohm series resistors at the coupler gates, osc run 3 (VTUNE 1.0 V, started at full
amplitude with Q leading I) held the wrong sequence for the whole 50 ns (lag of -90
degrees), while the kT/C-level wrong-sequence start recovered. A QVCO has two stable modes
unless the coupling path lags enough. Run 3 alone was repeated, with the tails then at
2.5 mA (core) and 1.1 mA (coupler), with the series resistor at 2.1, 3.1, 4.1, 6.2, 8.3,
10.4 and 12.4 kohm. Up to 4.1 kohm the state stayed near -90
degrees or drifted slowly; from 6.2 kohm it turned to +90 degrees within 20 to 25 ns.
8.3 kohm was chosen, twice the least value that recovers, so the corners keep margin. The
coupling gets weaker with the lag, and the final error grew from 0.01 to 0.4 degree over
that range. The sweep was not repeated after the tails were cut (note 5). With
8.3 kohm and the final tails, run 3 recovers at every corner in the run that the README's
results table names.

4. Buffer current above budget
==============================

The buffers drew 0.82 mA each under drive against a 0.55 mA budget. The VBB replica
runs at Vds = Vgs (0.71 V) while the buffer sits near 1.0 V, and the 0.13 um device's
output conductance added about 40 %. The buffer device was cut from 11 um to 8 um over
the same 1 um replica, and the load raised to 360 ohm with a 0.46 tap to keep the swing.
The mean under drive was then 0.59 mA (osc, ``ibuf_ma``). Note 6 raised it again.

5. Tank excursion over budget
=============================

With 2.5 mA core tails and 1.1 mA coupler tails, the tank reached 2.18 V (VDD + 0.98 V)
at band 0, because the coupler current adds to the core's in the tank. The tails were cut
to 1.8 mA and 0.8 mA (m = 0.44 kept). Band 0 still reaches VDD + 0.70 V at tt (tune,
``excursion_mv``), over the 0.5 V budget. The swing rises toward band 0 because the coil's
parallel resistance grows with frequency. Amplitude that does not depend on the band needs
a band-weighted tail or an amplitude loop. This stays open.

6. Buffer swing at ss_hot
=========================

The first run of the tune bench at every corner gave 324 mVpp at band 7 and VTUNE 0.2 V
at ss_hot, against the 400 mVpp limit (tt gave 493 mVpp). The buffer's gain was a
constant 0.34 of the tank swing, and the tank swing at band 7 falls to 0.96 V
peak-to-peak at ss_hot, where gm is least and the rppd load is at its low corner. The
buffer device was widened from 8 um to 12 um at the same current density, which raises
gm by half at 0.8 mA. A direct run of the tune deck at ss_hot then gave 441 mVpp. The
supply current at tt rose from 7.8 to 8.8 mA (osc at tt), under the 12 mA limit.

7. Divider tails on the wrong reference
=======================================

NBD was first passed from NB through a transmission gate. NB's diode carries a replica of
the tail switch in its source, so NBD sat 41 mV (tt) to 52 mV (ss_cold) above the plain
unit diode that the divider tails are sized against. An 8-unit latch tail then drew
0.49 to 0.55 mA instead of about 0.34 mA, and with ``troq_bias`` in place of the bench
diode the divider deck failed at 2.4 and 2.7 GHz at ss_cold. The divider tails' switching
also kicked NB, which sets the core tails. NBD now has its own plain unit diode, fed
50 uA from the PMOS mirror through a switch that TE closes, and is held at VSS otherwise.

8. Count bench with a VCO that had not started
==============================================

At ss_hot the count bench's first band run reported a DIV4 period that held 2 VCO periods
instead of 4. The VCO had not started: a kT/C-level kick 1 ns after EN had not grown 250 ns
later, and the divider chain was free-running on the quiet buffers.
The same start settles in 60 ns in the startup bench, whose step limit is 10 ps against the
count deck's 50 ps. The count deck now starts its first band run at full amplitude in the
right sequence, because it judges the count and not the start-up. The check that DIV4 holds
exactly four VCO periods before the window opens caught this.

9. Coupling set by the coupler tail, not its gate drive
=======================================================

With 8.3 kohm series gate resistors the coupler gates saw about a fifth of the tank swing,
and 10 fF more on each I tank node gave 7.5 degrees at band 3. More gate drive alone did
not help once the pair switched fully. With the coupler tail at 0.57 of the core's, the
skew read 0.48 degree per fF at 2 and at 3.5 kohm alike (scratch deck of the core with its
loads, tt). The coupling ratio is set by the tails, so the coupler tail was made larger
than the core's (19 against 16 units at band 0, one more unit each per band step). The
scratch runs then gave 0.27 degree per fF at band 0 and 0.18 at band 3 at tt, and 0.31 and
0.23 at ss_cold.

10. Less lag than the first circuit needed
==========================================

Lag did not buy sensitivity either. At ss_cold, band 0, the skew read 0.29, 0.33 and
0.41 degree per fF with 1, 2 and 3.5 kohm, and the amplitude grew with the lag because the
coupler current moves into phase with the tank. The strong coupler also selects the
sequence with far less lag than the first circuit. A full-amplitude wrong-sequence state
at tt, band 3, ended in 18, 15 and 12 ns with 0.25, 0.5 and 1 kohm, and with 1 kohm in
9 to 14 ns at ss_cold, ss_hot and ff_hot (band 4, 1.0 V). The coupler gate lags the tank by
about 18 degrees with 1 kohm, which was kept.

11. Common mode at twice the carrier
====================================

With the tails cut to hold the excursion, band 0 at tt still reached VDD + 0.44 V with only
0.60 V of differential peak. The coil halves are not coupled, so the tank's common mode
sees 2 nH a side and only the single-ended capacitance, and resonates near twice the
carrier, where the tail's 2f current drives it. The fixed tank capacitor was moved from
across the tank to two MIMs to VSS with the same differential value. Band 0 then read
VDD + 0.33 V with 0.68 V of differential peak.

12. Tank swing set by band-weighted tails
=========================================

The swing follows the coil's parallel resistance, which grows with the square of the
frequency over the bands. Tail segments of 1, 2 and 4 units switched by B0, B1 and B2 in
both cores and both couplers flatten it. The off bank plates are parked at VPK, near VDD/2
from a 1.2 Mohm divider, instead of VDD, so an off switch sees about 0.9 V from gate to
drain at ff_cold.

13. Varactor at VTUNE 0 V
=========================

The varactor's gate sits on the tank and its channel on VTUNE, so it sees the tank peak less
VTUNE. At VTUNE 0 V (below its range, reached by the tune bench at band 7) the first trim of
the tails gave 1.73 V at ff_cold. The tails were trimmed until the tank peak itself stays
below 1.65 V at ff_cold, band 7, which holds the varactor within 1.65 V at VTUNE 0 V as well.
An AC-coupled varactor with its own gate bias would remove this limit and was not tried.

14. NB kick and VBC at enable
=============================

The tail gates draw their channel charge from NB when the switches close. With 0.15 pF on
NB it dipped 125 mV at ss_hot and the start took 68 ns. NB now holds 5.4 pF, and 0.22 pF
from ENT to NB returns the charge that the channels take, which leaves the step near
20 mV. The start at band 7, ss_hot, is then set by VBC, which rises from VSS in about 15 ns
because its PMOS feed has little headroom at 1.08 V, and until then the core alone does
not oscillate at band 7. A capacitor from ENT to VBC sped only the first half of the rise,
so VBC was left as it is.

15. Tank wiring of the drawn core
=================================

The first drawing, with 2 um fingers, extracted 652 transistors, because Magic extracts
every finger as a device of its own. Fingers drawn wide brought it to 178, and the EN
switches, bank switches, cascodes and coupling pair in fewer fingers to 128. Full-width
tracks and adjacent tank lanes first put about 150 fF on each tank node. Shorter tracks, a
VSS lane between P and N and shared drains brought it to about 111 to 115 fF. The drawn core
at tt then ran 2.11 to 2.37 GHz against 2.18 to 2.80 GHz on the schematic, and 2.105 to
2.504 GHz over the whole tune bench. The bank's off state lost most, because the bottom
plates carry more junction and wiring in the layout than in the schematic. The fixed
capacitors were cut from 30 um to 24.2 um a side, the bank MIMs enlarged by a quarter and
the varactor from 60 um to 72 um, which restored the span on the extracted core.

16. Crossing inside the I coupler
=================================

The crossing of the I coupler's coupling nodes first left the two halves unequal, and
coupler lanes beside the tank lanes gave 1.0 degree on the core bench at tt. Drawing the
tank row the same in both halves and moving those lanes away gave 0.5 degree.

17. Band steps that kick the quadrature
=======================================

In the quad bench, band steps with 100 ps edges switch the I and Q banks at different phases
of their swing and kick the lag, which read 0.72 degree at tt on a nominal circuit 3 to
7 ns after the step. Control ramps of 1 ns and a longer first point in each band brought it
to 0.09 degree.

18. Count window before the divider ran true
============================================

With EN 52 ns before the window, DIV4 at ss_hot held three VCO periods instead of four. The
start kick decays while NB recovers, and DIV4 ran true only 38 ns after EN. EN now rises
77 ns before the window.

19. Merged fingers and length mismatch
======================================

To cut the cost of every run, all 24 groups of parallel fingers in Magic's netlist of the
drawn core were first merged into instances with m set (128 instances to 80), which left
every figure at tt unchanged, digit for digit. The quad bench's ten mismatch samples then
gave 0.317 to 1.664 degrees against 0.194 to 1.141 before, and its 100-sample sweep gave
34 samples over 1 degree and one at 3.31 degrees (sample 48), with a sigma of 0.98 degree
at band 0, 0.6 V. The kit draws a device's length error (2 nm, one sigma) once for an
instance, so the merged fingers of a varactor or a pair varied in length together, with up
to twice the spread of four separate fingers, and the tank capacitance that follows the
gate length with them. Only the fingers on NB and ENT (tails and tail switches) are merged
now (112 instances), whose length spread sets a current ratio and an on-resistance. The
sweep on that netlist (commit f91d8d5) gave 0.147 to 2.065 degrees, 26 samples over
1 degree and a sigma of 0.70 degree at band 0, 0.6 V.

20. Tails above their design current
====================================

The drawn macro's tails ran 1.4 to 1.5 times their design current. Three causes were
separated with scratch decks through ``signoff sim``. The kit's PSP model gives a 16 um
finger 31 % more current than four 4 um fingers at the same bias, and the drawn tails had
16 um fingers against the reference's single 4 um finger. The reference saw 36 mV across
its 1u switch replica while a base unit saw 12 to 18 mV across the shared enable switch,
which at a gm/Id of 9 is worth up to 23 %. The reference's drain sat at its gate, near
0.5 V, while the coupler tails' drains sat at 0.2 to 0.33 V, in the knee, and the core
tails' at 0.47 to 0.79 V, and a 0.5 um unit changes its current by 3 % for 100 mV there.
The tails are now drawn in 4 um fingers, every tail group has its own switch of 2u a unit,
and the reference unit sits under a replica of the coupler pair with its gate on VBC, so
its drain is held where the coupler pair holds the coupler tail. The core tails got
cascodes on VBC to the same level.

21. Tails at their design current were too weak
================================================

With the old unit counts at their design current (20 and 23 units at band 4), the model
read -105.1 dBc/Hz at ff_hot on the schematic against -109.3 for the old schematic, whose
tails ran about 1.2 times over. The oscillation then ran close to its start-up margin,
and the amplitude fell from 0.46 V to 0.27 V. The design values were raised to 28 units
a core and 28 a coupler at band 4, near what the drawn macro had really carried.

22. Tail drain voltage moving with the band
===========================================

With one core cascode of fixed width, its source moved by 65 mV from band 0 to band 7,
because the core's current more than doubles over the bands, and the core tails read
1.074 to 0.987 of their design at ss_hot. Each core tail group now has its own cascode
slice, two 2u fingers a unit, which holds every group at the replica's density. The
coupler pair's common source moved by 67 mV as well, with the coupler current going from
20 to 38 units, and the coupler segments were cut to one, two and four units (24 to 31).

23. Coupler pair fingers against the replica
============================================

The coupler pair is drawn in 12 um fingers, and at the same current density its gate
voltage is 42 mV below that of a 2 um finger, so the drawn coupler's common source sat
45 mV above a 2u replica's drain and its tails ran 2.5 % high. The replica was made two
2 um fingers at half the pair's density, which matches the 12 um fingers' gate voltage
within a few millivolts, and the core cascode slices took the same density.

24. Kicks on the filtered bias lines
====================================

With the 2 Mohm filters in place, the enable edge pulled NB down by 7 to 22 mV and VBC by
36 to 48 mV, and a step from band 0 to band 7 pulled NB by 15 mV, each left to recover
over tens of microseconds. The channel charge of the units that switch on is now handed
back by small capacitors from ENT and from each BE line to NB and VBC, which leaves a band
step within 2.5 mV. For about 240 ns after EN rises, transmission gates bypass both
filters, so the rest of the enable kick settles through the reference (within 0.05 mV of
its value before the edge at 300 ns, tt).

25. A node name used twice
==========================

The bypass one-shot first named its output ``fs``, which was also the source node of the
PMOS mirror's NMOS, so the mirror ran in power-down and the power-down current read 44 uA.
The one-shot's nodes were renamed.

26. Off bank plates below VSS
=============================

Three mechanisms pulled the open bank plates below VSS. A PMOS park device conducts more
on the high half of the plate's swing than on the low half, so it pumped the open plates'
mean down, which the drawn macro showed as VPK collapsing. A switch that opens at one
instant leaves each plate with the tank voltage of that instant, so a plate starts its
open state offset by up to the swing (-0.3 to -0.4 V at tt). A plate that was held at VSS
while its bit was on starts its open state at VSS. Every plate now sits at VPK (0.3 VDD)
through a 100 kohm resistor in both states, and the bit lines reach the switches through
resistors, so a switch opens over about a nanosecond, several periods. The switches were
made twice as wide, because their gate drive now starts at VPK rather than VSS. Make-
before-break drive of park switches was tried first and dropped for the pumping above.

27. Buffer current read through a stale replica
===============================================

The osc bench reads the buffers' current as their mean output drop over a replica of the
load resistor. The replica had kept the first circuit's geometry (2 um by 2.77 um) while
the load grew to 3.8 um and then 7 um, so the figure overstated the buffer current by the
ratio of the two resistors. The replica now has the load's geometry, and a test of the
bench netlists keeps the two equal.

28. Coupling too weak once the tails ran at their design
========================================================

With the tails at their design current the tank swing fell, the coupler pair no longer
switched fully, and the skew bench on the drawn core read 0.403 degree per fF at tt and
0.511 at ss_cold against the 0.4 limit (coupling ratio 0.34 at ss_cold, lag 64 degrees).
The coupling capacitors were raised from 54 fF to 150 fF, which brings more of the other
tank's swing to the pair's gates, and the skew bench read 0.313 and 0.380. The 1 kohm
series gate resistors then gave the coupling path a lag near 65 degrees, and their own
thermal noise, which the larger capacitors pass on to the pair's gates, made 28 % of the
model's noise current at ff_hot, which read -108.8 dBc/Hz against the -108 limit. With
0.4 kohm, which gives the 150 fF capacitors the time constant that 1 kohm gave 54 fF, the
skew bench read 0.238 and 0.299 degree per fF at tt and ss_cold and the model -110.9 dBc/Hz
at ff_hot. The full-amplitude start in the wrong sequence still ends within 11 ns at tt.

29. Bank bit lines slowed by their own wiring
=============================================

The core bench checks that each band bit is within a tenth of VDD of its rail in the
measured window. On the redrawn core B2 read 1.077 V at tt, because its bus carried about
190 fF of wiring, 67 fF of it to B1, which falls as B2 rises. Shorter buses and more space
between the bank's gate lanes brought B2 to 86 fF.

30. Simulator traps met on the way
==================================

In the ngspice control language ``compose ... values 27 -20`` computes 27 - 20, so the
negative temperatures of the count table are written in parentheses, and ``$bit[pwl]`` is
read as an index into ``$bit``, so the count deck wrote no band bits and counted band 0
until ``{$bit}`` was used (its post now checks the pins against the stated setting). In
ngspice's integrated noise the per-device totals of OSDI devices are wrong while their
spectra are right, so the model reads the spectra only, and after a swept ``.noise`` the
integrated plot is current, so the deck selects the spectrum by name.

31. Operating point with EN low
===============================

With EN low the tail nodes of the cores and couplers are held by nothing but leakage, and
at ss_cold ngspice's direct operating point failed and fell back to a transient op. That
op ends long before the bias filters settle, so the start-up bench began with NB at
0.19 V in place of 0.56 V and nothing oscillated within its 54 ns. The configuration now
sets ``rshunt=1e12``, a 1 Tohm resistor from every node to ground, with which the direct
operating point converges at every corner. Across the filter resistor it moves NB by
under a microvolt.

32. Coupling ratio spread
=========================

The model's mismatch samples gave a spread of the I coupling ratio over the Q one of
0.99 % with 4u/0.5u tail units (30 samples, schematic cores and couplers), against the
0.6 % that the design review budgeted. The switch drops no longer set it; the units' own
threshold spread does. The units were made 8u/1u, four times the area at the same width
over length, which keeps their overdrive and drain-voltage knee and gave 0.59 %. The model
now takes 30 samples, because the spread of ten samples is itself uncertain by about a
quarter. The coupling capacitors (note 28) were in place for both figures.

33. Coupler tails low at ss_hot
===============================

With the 8u/1u units the coupler tails read 0.950 of their design at ss_hot, band 7, on
the drawn core, because the pair's common source sat below the replica's drain there.
The coupler pair was widened from 24 um to 30 um, which lowers its gate voltage at the
same current and raises the common source, and the worst tail read 2.3 % at ss_hot.

34. Gate leakage across the filter resistor
===========================================

At ff_hot the tails read 0.977 to 0.947 of their design, core and coupler alike, because NB
sat 6 to 10 mV below the reference's gate. The tail gates leak a few nanoamperes at 85 C,
and with 2.4 Mohm in the filter that is the offset. The filter resistors were cut to
0.5 Mohm. With the 10 pF capacitor and the tail gates the corner is near 15 kHz, and the
model's bias-line share at 1 MHz read -125.3 to -131.1 dBc/Hz over the corners in the CI
run of commit 5797706, against the -120 that the project holds.

35. DIV4 late after the enable edge
===================================

Once the count bench took its points from the tune bench at each corner, the ss_hot run in
band 5 at 1.0 V failed: the first DIV4 period before the window held three VCO periods, not
four. The tank was at full swing 1 ns after EN, but the buffer outputs grew only as VBB
settled through the buffers' 20 kohm gate feeds, and the dividers, biased from NBD, did not
toggle until their input reached about 0.6 Vpp differential. The first DIV4 edge came
37.6 ns after EN, inside the 20 ns that the bench checks before the window. Faster NBD and
divider bias replicas (twice and four times the current) moved it only to about 30 ns, so
the cells were left as they were. The tester waits 1 us after EN, and the bench now raises
EN 80 ns before the window instead of 55 ns. The latest first DIV4 edge is noted in the
count bench's header.

36. Coupler gate resistors too small to match
=============================================

The 0.4 kohm series resistors of note 28 were drawn 0.5 um by 0.7 um, and the lag of the
coupling path follows their mismatch. The model's
30 mismatch samples of the schematic cells (``signoff sim signoff/troq.toml model --corner
tt --schematic`` on a copy of commit 5797706 with those resistors put back) gave a spread
of the I coupler's lag over the Q one of 0.53 degree, and a predicted sigma of the
quadrature error of 0.51 degree at band 4. The resistors are now 2 um by 3.6 um, about
0.5 kohm, about twenty times the area, and the model bench of the CI run of commit 5797706 gave
0.19 degree and 0.32 degree (the latter with the extracted core's transient, the former
from the same schematic cells).

37. A message inside a printed value
====================================

In a signoff run of ``signoff/troq.toml`` between commits 3f5a778 and 4d40fab the model
bench stopped at tt with "no operating current of vcqn". In the log of mismatch seed 23
the line read ``i(vcqn) = 7Note: Starting dynamic gmin stepping``: ngspice writes its
messages to stderr unbuffered and its printed values to stdout buffered, and the bench had
sent both into one file, so the message split the number. The bench now writes the
messages to a file of their own beside the log and scans both for error lines
(``benches/model_bench.py``, ``start`` and ``finish``).

38. NB low after the enable edge at the slow corners
====================================================

Read again at the review, the start-up runs of the CI run of commit 5797706 showed NB
13 mV below its level before EN at the end of the 54 ns run at ss_hot, band 7, against
2.5 mV at tt. A scratch run of 700 ns from the enable edge (``benches/dev_nbrec.sp``,
git-ignored, band 7, kick on I) showed the cause. The tail units take their channel
charge from NB as their switches close, and the kick-return capacitors, driven by ENT and
the BE lines, give back a charge in proportion to VDD; at 1.08 V that leaves NB about
17 mV low at ss_hot and ss_cold against 4 mV at tt. The bypass transmission gates, 2 um
and 4 um, barely conduct with NB near 0.5 V and VDD at 1.08 V, so NB followed the
reference only slowly, and when the one-shot ended (at 176 ns at ss_hot, 308 ns at
ss_cold) NB was still 6.4 and 6.0 mV low. The rest then returns through the 0.5 Mohm
filter over tens of microseconds, which holds the tails several per cent below their
design and the frequency about 2 MHz off (K_NB of 373 MHz/V at ss_hot) for that time.
The tail bench did not see it, because each of its runs starts from the operating point
with EN high.

The gates were made four times as wide (8 um and 16 um). In the same scratch run NB was
then 2.2 mV low after the one-shot at ss_hot and 0.0 mV at ss_cold, and within 0.4 mV of
its level before EN at tt, ff_hot and ff_cold at 690 ns, the charge that the wider gates
leave as they open included; eight times as wide gave 1.3 mV at ss_hot and was not
taken. These scratch runs were on commit f201d9f and on it with the wider gates. The start-up bench now prints ``nb_offset_mv``,
NB at the end of its runs against its level before EN; in the CI run of commit d0946de it
read -10.4 mV at ss_hot, -9.8 at ss_cold, -2.3 at tt, +3.8 at ff_hot and -0.6 at ff_cold,
54 ns after the edge, where the bypass is still on. A return charge that tracks the
tail units' own channel charge rather than VDD, from dummy units, is not built.

39. Tall fingers out of reach of the substrate tie
==================================================

Each transistor row of the drawn core had its substrate tie under the row only. The tank
row's coupler cascodes (one 32 um finger a unit) and the bank switches (24 and 48 um
fingers) then reached beyond the 20 um of LU.b (SG13G2 layout rules, section 7.2) over
their upper parts: 14 parts of N+ Activ, seven in each half. signoff's DRC passed them,
because the kit's deck flags an N+ Activ shape only when all of it lies beyond that
reach. Those two rows now have a second tie, 0.6 um wide and as tall as the row's devices,
at their left end, which leaves every device in place; the farthest finger is 13 to
14 um from it. ``layout/troq_qvco.py`` measures every part of N+ Activ against the ties
after drawing and stops on any part left beyond 20 um. Against the earlier drawing,
Magic's extraction moved no device and gave 0.05 fF more on TIP and TQP, 0.01 fF more on
TIN and TQN and 0.42 fF more on the coupling node (cp) beside the tie in each half, equal in
I and Q; the core bench at tt read 0.228 degree before and after.
