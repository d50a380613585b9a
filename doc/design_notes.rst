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
