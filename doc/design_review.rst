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
