# Crossing runs

The locked corners pair slow transistors with high-side passives and a low supply, and fast
transistors with low-side passives. The specification's ranges also allow the crossings in
between, so each block's shortest bench was run once at six more corners, outside CI. These
corners are in `crossings/huia_front_crossings.toml`, and the run is `make crossings`, which
runs

```
signoff sim crossings/huia_front_crossings.toml sw_sp rx_ac rx_noise tank_kick startup bias_kick det_law rx_tran \
  --corner ss_cold_hv,ff_hot_wcs,ss_cold_bcs,ss_hot_bcs,tt_lv,tt_hv --samples 0
```

with `-j 3` on the circuits of commit 86990a5 on 2026-12-24 (the third cut of the input
stage, the HBT bias cell and the new detector readout), all from the schematic netlists. The
detector's loopback bench was left out for its run time (about 5 minutes a corner). det_law
stands in for it, and the chain's gain, which the detector reports, is in the rx_ac and
rx_tran columns. The run took about 24 minutes on three cores, beside a CI run.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | -40 C | wcs |
| ff_hot_wcs | ff | 1.08 V | 105 C | wcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ss_hot_bcs | ss | 1.08 V | 105 C | bcs |
| tt_lv | tt | 1.08 V | 27 C | typical |
| tt_hv | tt | 1.32 V | 27 C | typical |

## Figures

| Figure (row limit) | ss_cold_hv | ff_hot_wcs | ss_cold_bcs | ss_hot_bcs | tt_lv | tt_hv |
|---|---|---|---|---|---|---|
| sw_sp il_db (<= 1.5) | 0.66 | 0.90 | 0.86 | 1.00 | 0.85 | 0.72 |
| sw_sp iso_db (>= 25) | 48.33 | 45.50 | 46.46 | 45.76 | 46.22 | 47.66 |
| rx_ac gain_min_db (>= 10) | 17.77 | 16.30 | 15.51 | 14.90 | 16.17 | 16.88 |
| rx_ac s11_max_db (<= -9) | -10.38 | -10.01 | -10.88 | -10.80 | -10.41 | -10.61 |
| rx_ac cover_mhz (>= 0) | 605 | 796 | 588 | 760 | 764 | 498 |
| rx_ac picked code | 2 | 3 | 2 | 2 | 3 | 1 |
| rx_ac zin_par_ohm | 51.98 | 57.81 | 52.55 | 53.17 | 55.68 | 50.16 |
| rx_ac zin_par_pf | 0.80 | 0.78 | 0.74 | 0.75 | 0.76 | 0.79 |
| rx_ac cg_drain_pole_ghz | 6.70 | 6.44 | 8.23 | 7.93 | 7.28 | 7.43 |
| rx_noise nf_db (<= 8) | 5.47 | 7.39 | 5.64 | 7.36 | 6.49 | 6.20 |
| rx_tran gain_db (>= 10) | 17.80 | 16.27 | 15.52 | 14.88 | 16.21 | 16.86 |
| tank_kick decay_db (>= 20) | 46.79 | 47.92 | 51.71 | 58.29 | 48.47 | 46.89 |
| startup err_pct (<= 5) | 3.5e-07 | 6.2e-08 | 2.4e-08 | 3.8e-08 | 9.1e-08 | 2.3e-07 |
| startup err_hbt_pct, HBT cell | 2.2e-08 | 6.5e-09 | 6.2e-09 | 1.3e-08 | 9.8e-09 | 4.4e-09 |
| bias_kick decay_db (>= 20) | 31.00 | 32.83 | 28.79 | 29.60 | 30.65 | 30.09 |
| bias_kick decay_replica_db | 39.35 | 37.27 | 39.61 | 38.30 | 38.85 | 40.94 |
| det_law ddet_mv at 13.5 mV on RX | 8.51 | 6.54 | 6.12 | 5.55 | 6.58 | 7.88 |
| det_law law_db for 3 dB more drive | 3.09 | 3.05 | 3.05 | 3.02 | 3.04 | 3.04 |
| det_law supply current, uA | 37.39 | 84.05 | 34.79 | 88.95 | 55.31 | 65.99 |

Every block keeps working and every row that these benches carry is met at every crossing.
The bias cell and its HBT core start, the chain switches from TX to RX through its logic and
amplifies, the codes bracket 2.45 GHz, the tank rings down and the detector stays square law.
The lowest gain is with slow transistors and low-side passives at 105 C (14.90 dB in AC,
14.88 dB in the transient), and the highest NF is fast at 1.08 V and 105 C with high-side
passives (7.39 dB). The VGCG replica follower, which decayed only 18.19 dB at ff_hot_wcs in
the previous run, now gives 37.27 dB there, because the CG gate's decoupling moved behind its
own 20 kohm and the replica node keeps 0.5 pF.

## Misses

None at these crossings. det_law's DET change against its value at tt (7.28 mV, the same
bench at tt on the same commit) spans -1.18 dB at ss_hot_bcs to +0.68 dB at ss_cold_hv.
det_law has no row of its own. The loopback bench, which holds the detector's tracking, was not
run at the crossings.
