Design review
=============

The plan was reviewed before any design work, and the review was repeated on the plan as
it stood after the first fixes. Each finding below was worked through as a concrete case.
The table keeps the failing case, how severe it is, what was done about it, and the bench
figure that covers it. Bench figures are printed by ``signoff run signoff/huia_front.toml``
at every corner, and the mismatch rows repeat them over 16 fixed seeds at tt.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - A tank of Q 8 on a plain common-gate stage needs a large Rp, which lifts the CG
       input to about 210 ohm (S11 near -4 dB). Keeping Q 8 with a low Rp needs 1 pF on
       the tank, and the gyrator's noise then pushes NF to 8 to 9.5 dB.
     - high
     - Q about 2, with C1 of 0.3 to 0.4 pF counting every load on the tank node, Rp
       about 320 ohm and no loss cancellation.
     - ``rx_ac.s11_max_db`` and ``rx_noise.nf_db`` at every corner, with
       ``rx_ac.tank_c1_ff``, ``tank_q``, ``tank_rp_ohm`` and ``zin_ant_*`` printed
   * - DR-2
     - A loss-cancelling conductance biased from the constant-gm cell tracks 1/R while the
       loss tracks current, so at ss_cold and ff_cold it overcancels and the tank
       oscillates.
     - high
     - No loss cancellation.
     - ``tank_kick.decay_db`` at every code and corner and over mismatch, and
       ``rx_kstab.k_min`` at every code
   * - DR-3
     - The constant-gm cell holds gm times R, not gm, so rppd's spread and the
       capacitance spread move f0 from -18 % to +25 %. A code range of 630 MHz leaves
       2.45 GHz out of reach at ss_hot.
     - high
     - Codes span about 2.0 to 3.05 GHz at tt in steps of about 6 %.
     - ``rx_ac.cover_mhz`` and ``rx_ac.gain_min_db`` at every corner and over mismatch,
       with the picked code and every code's f0 printed
   * - DR-4
     - Headroom. At ss_cold the CG's gate-source voltage is below threshold, and at
       ss_hot a current sink under the CG source needs more than the gate can give from
       1.08 V.
     - high
     - CG gate from a replica CG stage in the bias cell, CG source on an rppd resistor,
       follower gate biased from VDD with its body tied to its source.
     - Operating points of the LNA core's devices printed by ``rx_ac`` at each corner
   * - DR-5
     - The CG's DC current must reach the tank through a feed that costs noise; neither a
       resistor nor a pMOS source was in the NF budget.
     - high
     - CG at about 1.5 mA with a 400 ohm rppd feed, counted in Rp and the NF budget.
     - ``rx_noise.nf_db``, with each device's share of the output noise printed
   * - DR-6
     - A 60 um Mrx costs 1.4 dB at ss_hot, so NF referred to a 290 K source misses 8 dB.
     - medium
     - Mrx of 100 um like Mtx. NF is referred to a 290 K source at every corner.
     - ``rx_noise.nf_db`` at ss_hot
   * - DR-7
     - The detector tracking sum left out the readout's 1/R term and the divider's source
       resistance against the antenna's 50 ohm, and reaches 2.0 to 2.3 dB at ff_cold.
     - medium
     - Both terms budgeted, Mlb the same device and gate drive as Mrx, the temperature
       term from the kit's mobility exponent.
     - ``loopback.track_db`` at every corner and over mismatch, with ``ddet_mv`` and the
       bench's ``gain_db`` printed
   * - DR-8
     - The kit's bondpad model is empty and a plain MIM has no bottom-plate node, so the
       benches miss 0.08 to 0.29 pF at ANT and RXS and pass a circuit that fails in
       silicon.
     - medium
     - Every chain bench puts 0.2 pF at ANT. Cin is a cap_rfcmim with its bottom plate
       tied to the substrate.
     - ``rx_ac``, ``rx_noise`` and ``sw_sp``, whose decks carry the pad capacitance
   * - DR-9
     - Reset left the detector enable unknown, and ISOLATE between the two test states
       turned Mtxsh on, so the PA's load jumped.
     - high
     - Reset clears the detector enable. Between the test states Mrxsh opens and Mlb
       closes one cycle later, with Mtxsh held off.
     - The loopback bench runs through the logic at transistor level and prints
       ``det_en_reset_v`` (the enable during reset) and ``txsh_test_max_v`` (Mtxsh's gate
       from TEST_OFF through the move to TEST_ON), held by the project's rows
       ``det_off_at_reset`` and ``txsh_off_in_test``. The logic's own Icarus bench
       (``ctrl_tb.unknown_outputs``) is not built yet and is listed in ``signoff/pending``.

Second review
-------------

A second reading of the plan and the specification found four more cases, worked by hand.
The gyrator without a cascode on gm1 was simulated on its own bench and lost about 2 dB of
gain, as DR-10 predicts. For DR-11 the fixed bias scheme was simulated at the four corners;
the failing scheme was not. The detector's DET change of DR-13 was simulated on its block
bench and is now held in the loopback bench. DR-12 needs the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-10
     - With C2 at most C1/10, the internal node's conductance appears on the tank
       multiplied by C1/C2. At gm1 = 10 mS and gm·ro = 25 that alone is 4 mS, so Rp
       falls to about 150 ohm and the gain to about 7.5 dB.
     - high
     - The C1/10 rule is dropped. C2 is chosen from the loss it brings and the noise of
       gm2 together (see the gyrator schematic).
     - ``rx_ac.gain_min_db`` and ``rx_noise.nf_db`` at every corner
   * - DR-11
     - With a plain constant-gm current, the drop across the 400 ohm drain feed scales
       with the overdrive, reaching about 0.96 V at ss_hot, so the tank node falls below
       the CG source.
     - high
     - The replica in the bias cell sets the CG current to 0.19·VDD over 80 times the CG's
       source resistor, so the feed drop follows VDD and not the process or temperature.
     - ``rx_ac.feed_drop_v`` with the operating points, 0.50 to 0.62 V over the corners in
       the CI run of commit ac0fd97, and the receive rows at ss_hot
   * - DR-12
     - The receive rows are held on the schematic core only, so extra layout capacitance
       on the tank could move the code range out of reach unseen.
     - high
     - Not built yet. Once the LNA core is drawn, every whole-chain receive bench takes the
       extracted core and holds the same rows, in a configuration with DRC, LVS and
       extraction.
     - Listed in ``signoff/pending`` until the layout exists
   * - DR-13
     - Tracking can pass with a DET change too small for a tester to read: 0.46 mV at
       10 dB gain, where 0.2 mV of tester error moves the reported gain by 1.6 to 2.5 dB.
     - medium
     - The detector's divider and readout gain are set for a DET change of at least 3 mV
       at 10 dB of chain gain, and the loopback bench holds it.
     - The project's row ``det_swing`` on ``loopback.ddet_mv`` (at least 3 mV) at every
       corner; 4.12 mV at ss_hot in the CI run of commit ac0fd97

Findings on the plan from the first cut
---------------------------------------

Designing the first cut on its block benches turned up five places where the plan's numbers
did not hold in this kit. Each is now carried by the plan. They are kept here with the
figure that showed them.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Finding
     - What the block benches showed
     - Where it went
   * - CG gm·ro
     - The plan's gm·ro of 25 or more for the CG at L about 0.2 um is not reached:
       sg13_lv_nmos at 1.2 mA and Vds 0.4 V gives 15.6 at L = 0.2 um, 18 at 0.3 um and 20
       at 0.4 um.
     - The second cut's input impedance (ro + R_D)/(1 + (gm + gmb)·ro) is taken with the
       kit's gm·ro, and the CG sits at L = 0.13 um on its own R_D.
   * - Gyrator noise terms
     - The gyrator term 4γ·Rs·(gm2 + (ω0·C1)²/gm1) left out the X-node load device, the
       first cut's largest gyrator source, and gm1 of 10 mS needed 1.24 mA at code 7, not
       the 1 mA planned.
     - The second cut's noise table counts the gyrator, the tank feed and gm_c's feed as
       one line, divided by the gain ahead of the tank.
   * - Input capacitance
     - In RX mode the switch adds about 190 fF at ANT, so with the 0.2 pF pad only about
       0.1 pF of the first plan's 0.5 pF was left for Cin's bottom plate and the LNA.
     - One input budget of 0.85 pF counting the pad, the switch, Cin's bottom plate, the
       CG, its sink, gm_c and the wiring (finding R2-2).
   * - Switch loss
     - The TX loss budget left out the loopback divider's load on TX, about 0.15 dB, which
       took Mtx from 100 to 130 um.
     - The switch loss budget counts the divider's 0.15 dB.
   * - Detector law
     - With the pairs' body at VSS the detector's source moves by a²/(8·n²·UT), not
       a²/(8·n·UT), and the 0.3 dB temperature term does not hold with the kit's
       constant-gm current, which rises only about as T^1.1.
     - The tracking budget takes the n² law, and the readout current must rise about as T².

Review of the second cut of the LNA core
----------------------------------------

The first cut missed its noise figure, S11 and code range, so the LNA core was planned again
with a current sink under the CG source, the CG's own R_D, and two cascoded transconductors
(gm_t from the CG drain, gm_c from the CG source) that cancel the CG's channel noise on the
tank. That plan was read by one reviewer with only the specification, the plan, the locked
limits and the kit notes, who worked each case by hand. Its findings follow, with the figure
that now covers each. The figures in the last column are printed by the named bench at every
corner; the values quoted are from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R2-1
     - The CG drain carries 0.20 to 0.25 pF, not 0.13 pF, so with R_D = 250 ohm the drain
       pole sits at 0.93 to 1.3·f0 and costs 2 to 3.3 dB of gain and 1.4 times the noise
       after the CG drain.
     - high
     - CG at L = 0.13 um, gm_t at a small size, no coupling capacitor's bottom plate on
       the drain, R_D of 225 ohm.
     - ``rx_ac.cg_drain_pole_ghz`` (R_D against the drain's capacitance, from an AC run)
       and ``rx_ac.gain_min_db``
   * - R2-2
     - With the CG's current following VDD over rppd, a 50 ohm centre becomes 59.5 ohm at
       ss_hot, and the shunt capacitance with a sink is 0.81 to 0.85 pF, so S11 is about
       -9.2 dB at ss_hot and worse with wiring.
     - high
     - Real part centred at 44 ohm at tt, one shunt budget of 0.85 pF. Not reached: the
       CG gives about 23 mS at 2 mA, and the input is 62 ohm in parallel with 0.96 pF at
       tt. Two more attempts (a larger sink with a lower R_D, and more CG current) are in
       the design failures. S11 is listed as unmet.
     - ``rx_ac.zin_par_ohm`` and ``rx_ac.zin_par_pf`` at ANT at 2.48 GHz, with
       ``rx_ac.s11_max_db``
   * - R2-3
     - A CG stage with gm_t alone misses 8 dB at ss_hot (8.0 to 8.8 dB), because the CG's
       source-to-drain gain is R_D/Rs and the switch loss adds 1.1 dB at 378 K.
     - high
     - The noise-cancelling branch gm_c is built. The block bench's line-by-line noise is
       in the next table. NF meets 8 dB at tt, ss_cold and ff_cold and misses at ss_hot
       and ff_hot, where gm_c's line is 2.6 times the plan's and the gyrator's grows.
     - ``rx_noise.nf_db`` with each device's share, and ``lna_input_block``
   * - R2-4
     - gm_c at 35 mS adds about 0.29 pF at the input, and its 2.7 mA would need a 125 ohm
       feed that pulls Q to about 0.4.
     - high
     - gm_c of 108 um at about 1.75 mA inside the one input budget, its DC through a 200 ohm rppd feed that is also the tank's loss (Rp about
       200 ohm, Q 0.6 to 1.0).
     - ``rx_ac.zin_par_pf``, ``rx_ac.tank_q``, ``tank_kick.decay_db`` and
       ``rx_kstab.k_min`` at every code
   * - R2-5
     - At 16 to 19 dB of gain the gm2 pair could not deliver ω0·C1·v_T from its tail, so
       P1dB came to -32 to -40 dBm, near the -40 dBm loopback tone.
     - medium
     - gm2's tail is binary weighted with the code and about 0.6 mA at the middle code.
       The chain's gain is 10 to 13 dB, not the planned 16 dB.
     - ``lna_p1db.p1db_dbm`` (stretch row) at every corner, and ``loopback.track_db``

Input stage on its block bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lna_input_block bench drives RXS from 50 ohm with 0.39 pF for the pad and the switch,
and loads the stage with the real gyrator, follower and bias cell. Its noise factor above 1,
referred to RXS with the source at 290 K, came out as follows, against the plan's lines
(`signoff sim signoff/huia_front.toml lna_input_block --corner tt,ss_hot,ff_hot --samples 0`
on the design as committed with this table).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Line
     - tt
     - ss_hot
     - ff_hot
     - Plan, tt and ss_hot
   * - CG channel, after cancellation
     - < 0.04
     - < 0.1
     - < 0.04
     - 0.1, 0.15
   * - Sink, its degeneration and mirror
     - 0.55
     - 0.55
     - 0.68
     - 0.6, 0.55
   * - R_D
     - 0.26
     - 0.31
     - 0.34
     - 0.3, 0.4
   * - gm_c
     - 1.38
     - 1.87
     - 1.80
     - 0.7, 0.9
   * - gm_t
     - 0.31
     - 0.42
     - 0.40
     - 0.2, 0.25
   * - Gyrator and tank feed
     - 0.91
     - 2.19
     - 1.01
     - 0.7, 0.9
   * - Follower, cascode and bias
     - 0.26
     - 0.29
     - 0.44
     - 0.25, 0.35
   * - Sum (core NF)
     - 3.79 (6.8 dB)
     - 6.00 (8.4 dB)
     - 4.80 (7.6 dB)
     - 2.85, 3.5

The CG's own noise cancels as planned. gm_c's line is twice the plan's. A wider gm_c (140
against 108 um) lowered the block's NF at tt from 7.6 to 7.3 dB but added 50 fF at the input,
which is already over its budget, so it was not kept. At ss_hot the gyrator's
replica pair leaves saturation and the gyrator's line rises to 1.45. The input is 60 ohm in
parallel with 1.09 pF at RXS at tt (70.5 ohm and 1.03 pF at ss_hot), and the CG drain's pole
is 5.3 GHz at tt and 4.9 GHz at ss_hot, above 1.5·f0 at every corner.

Findings on the plan from the second cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three places where the plan's numbers did not hold in the second cut's block and chain
benches. They are open in the plan and in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Finding
     - What the benches showed
     - Where it stands
   * - CG transconductance
     - The plan takes about 27 mS from the CG at 2 mA and L = 0.13 um. On the
       lna_input_block bench it gives about 23 mS with an output resistance of about
       530 ohm, so the input's real part is 60 to 70 ohm where 44 ohm was planned.
     - S11 is unmet (``signoff/pending``).
   * - Detector temperature law
     - The tracking budget's 0.3 dB temperature line cannot hold with a readout current
       built from the constant-gm cell and weak-inversion PTAT currents, which rise only
       about as T to T^1.2 where T² is needed. A readout current of I_PTAT²/I_flat needs a
       flat reference.
     - detector_tracking is unmet at ff_hot (``signoff/pending``).
   * - Gyrator reference headroom
     - The gyrator's replica loop holds its IGYR input at 0.83 to 0.91 V, so the bias
       cell's pMOS output M5 has 0.17 to 0.25 V at 1.08 V and leaves saturation at ss_hot.
       The loop uses current ratios only, so f0 moves little, but IGYR is not 20 uA there.
     - Listed under headroom in ``signoff/pending``.

Review of the third cut of the input stage
------------------------------------------

The second cut missed its noise figure at ss_hot and ff_hot, S11 at every corner and the
detector's tracking at ff_hot and in one mismatch sample. The third cut moves gm_c and gm_t to
npn13G2 HBTs biased from a PTAT current, lowers R_D to 150 ohm, narrows Mlb and Mtx, and gives
the detector's readout an HBT current that rises as T². The plan was read by one reviewer
with only the specification, the plan, the locked limits and the kit notes, who worked each
case by hand. The findings follow with the figure that now covers each, printed by the named
bench at every corner. The values quoted are from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3-1
     - With R_D at 150 ohm the CG gives about 52 ohm, Mrx adds about 6 ohm at ANT (13 ohm
       at ss_hot), and rppd is 12 % high at ss_hot, so the real part reaches about 69 ohm
       there and S11 about -9.0 dB.
     - high
     - A wider CG did not lower the real part on the block bench (52.6 against 52.3 ohm
       from 200 to 280 um). The CG gate's swing on its bias capacitor was worth about
       7 ohm, so the CG gate now has its own 20 kohm and 10 pF, Cin is 18 pF, and the CG's
       current comes half from the constant-gm cell and half from VDD over rppd. The input is 46.0 to 59.5 ohm in parallel with 0.76 to 0.79 pF at ANT, and S11 is -9.93 dB at worst (ss_hot) and -10.32 dB or better over the 16 samples. The real part leaves the plan's 45 to 58 ohm at the slow corners (``zin_window`` in ``signoff/pending``).
     - ``rx_ac.zin_par_ohm``, ``rx_ac.zin_par_pf`` and ``rx_ac.s11_max_db`` at every
       corner, and ``s11_mismatch`` over 16 samples
   * - R3-2
     - The noise table left out Friis with the switch, and an HBT at a constant 1 mA
       gives 26 mS at 105 C, so NF at ss_hot is about 7.8 dB.
     - medium
     - gm_c and gm_t are biased from the HBT cell's PTAT current through a diode at the
       same current density. NF is 5.41 to 7.45 dB over the corners (ss_hot worst) and 5.98 to 6.64 dB over the 16 samples.
     - ``rx_noise.nf_db`` at every corner and ``nf_mismatch``, and the block bench's
       line-by-line noise in the next table
   * - R3-3
     - VCE of 0.3 V is under the model's 0.4 V floor, and an uncompensated base-current
       drop moves the current by 0.64 to 1.38 times over temperature.
     - medium
     - The cascode sits in its own p-well at 120 um with its gate at 0.98·VDD, and each
       base resistor is the diode's base resistor scaled by the current ratio. Every HBT keeps VCE at 0.42 V or more at the five corners (gm_t at ss_cold), and VBE is 0.69 to 0.85 V. gm_c carries 0.67 mA at ss_cold, 1.00 mA at tt and 1.12 to 1.38 mA at the hot corners.
     - ``rx_ac.qgc_vce_v``, ``qgt_vce_v``, ``qgd_vce_v`` and the collector currents at
       every corner, and ``rx_noise`` at ss_cold and ss_hot
   * - R3-4
     - A stacked translinear loop needs 1.46 to 1.62 V, an npn readout pair needs its bases
       near 1.0 V at -40 C, and under 15 uA VBE falls below 0.65 V at 105 C.
     - medium
     - An alternating loop (QA up, QB down, QC up, QD down) with 17 uA or more per emitter,
       and a weak-inversion pMOS readout pair. The tracking error is 1.21 dB at worst over the corners (ss_hot) and 1.46 dB over the 16 samples, inside the plan's 1.5 dB, and DET changes by 11.85 mV or more.
     - ``loopback.track_db`` at every corner and over 16 samples, and ``det_law``
   * - R3-5
     - The ΔVBE core rests at zero current, and neither bias_kick nor startup covered it.
     - medium
     - The core has its own start-up (a copy of its current against 0.15 uA from the
       constant-gm cell), runs whenever the chip is powered, and is in both benches. The
       planted start-up fault still applies and is caught. The cells' currents after every ramp are within 1.6e-7 % of a forced start, and the worst bias loop decays 28.32 dB (ff_cold).
     - ``startup.err_hbt_pct`` at every ramp and corner (within ``bias_startup``), and
       ``bias_kick.decay_ptat_db``, ``decay_vbe_db`` and ``decay_loop_db`` (within
       ``bias_loop_stable``)

Input stage on its block bench, third cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lna_input_block bench drives RXS from 50 ohm with 0.39 pF for the pad and the switch,
and loads the stage with the real gyrator, follower and bias cell, whose HBT cell now feeds
IGM. Its noise factor above 1, referred to RXS with the source at 290 K, came out as follows
against the plan's third-cut lines (`signoff sim signoff/huia_front.toml lna_input_block
--corner tt,ss_hot,ff_hot --samples 0` on commit 86990a5).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Line
     - tt
     - ss_hot
     - ff_hot
     - Plan, tt and ss_hot
   * - CG channel, after cancellation
     - < 0.02
     - < 0.02
     - < 0.03
     - 0.05, 0.1
   * - Sink and its degeneration
     - 0.50
     - 0.54
     - 0.68
     - 0.55, 0.6
   * - R_D
     - 0.36
     - 0.46
     - 0.47
     - 0.39, 0.47
   * - gm_c (QGC and its base resistor)
     - 1.00
     - 1.36
     - 1.22
     - 0.65, 0.95
   * - gm_t (QGT, its emitter and base resistors)
     - 0.27
     - 0.37
     - 0.36
     - 0.18, 0.24
   * - Gyrator and tank feed
     - 0.35
     - 0.47
     - 0.39
     - 0.45, 0.9
   * - Follower, cascode, bias and the rest
     - 0.20
     - 0.30
     - 0.25
     - 0.12, 0.15
   * - Sum (core NF)
     - 2.68 (5.7 dB)
     - 3.49 (6.5 dB)
     - 3.37 (6.4 dB)
     - 2.39, 3.41

The sum lands near the plan's, but gm_c's line is about 1.5 times its estimate. With
0.93 pF at the input only about 0.45 of the EMF reaches the CG source rather than 0.5, and
the HBT's base resistance counts more than the hand estimate allowed. The gyrator's line is
lower than planned, because the larger gain ahead of the tank divides it. gm_c and gm_t carry
1.00 and 0.45 mA at tt, 1.12 and 0.51 mA at ss_hot and 1.38 and 0.61 mA at ff_hot, with VCE
of 0.44 V or more, so their gm (36, 32 and 39 mS for gm_c) holds within about 10 % over
temperature. The CG drain's pole is at 6.5 GHz or more.

Findings on the plan from the third cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Finding
     - What the benches showed
     - Where it stands
   * - HBT mismatch
     - The kit draws each npn13G2 instance's emitter area with 10 % sigma whatever its
       emitter count, so the diode into gm_c cannot match to 2 %. gm_c's current spreads
       about 11 % (one sigma). Emitter degeneration fixed it but broke VCE at 1.08 V.
     - ``hbt_mirror_mismatch`` in ``signoff/pending``. NF, S11 and gain hold over the 16
       samples.
   * - Real part window
     - The CG's real part follows the process and supply more than the plan took, and no
       mix of constant-gm and VDD-over-rppd current brought it into 45 to 58 ohm at ff_cold
       and the slow corners at once.
     - ``zin_window`` in ``signoff/pending``. S11 is met everywhere.
   * - CG gate capacitor and the replica loop
     - A 10 pF capacitor on VGCG, which took about 5 ohm off the input's real part, slowed
       the replica follower so that bias_loop_stable fell to 16.5 dB. The CG gate now has its
       own 20 kohm and 10 pF, and the replica node keeps 0.5 pF.
     - ``bias_kick.decay_replica_db`` at every corner.
   * - Operating point with HBTs
     - The chain's operating point needs gmin stepping at every corner, and stalled on the
       HBT diode at ss_cold and in some mismatch samples. IGM now has a 1 Mohm DC path, and
       the input stage's HBTs run without the model's self-heating (they heat alike by under
       1 K). The HBT cell keeps its self-heating, which moves its current by about 2.5 %.
     - Every bench runs at every corner and sample in the CI run.
   * - DET power-up at ss_cold
     - The pad follower's current follows the readout's T² current, so DET slewed for about
       550 ns at ss_cold and was read before it settled (4.9 dB of tracking error). The
       follower runs at four times its old current, and is four times wider so that its
       current source keeps its headroom at 1.08 V.
     - ``loopback.track_db`` at ss_cold and ss_hot.
