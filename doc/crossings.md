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

on the circuits of commit 6230e84 on 2026-12-24, all from the schematic netlists. The circuits have not
changed since. The detector's loopback bench was left out for its run time (about 5 minutes a
corner). det_law stands in for it, and the chain's gain, which the detector reports, is in the
rx_ac and rx_tran columns. The run took 9 minutes on 8 cores.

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
| sw_sp il_db (<= 1.5) | 0.61 | 0.81 | 0.78 | 0.90 | 0.77 | 0.65 |
| sw_sp iso_db (>= 25) | 51.23 | 47.95 | 49.03 | 48.11 | 48.79 | 50.47 |
| rx_ac gain_min_db (>= 10) | 15.65 | 13.30 | 12.09 | 11.21 | 13.11 | 14.54 |
| rx_ac s11_max_db (<= -9) | -8.20 | -7.34 | -8.52 | -7.96 | -7.94 | -8.06 |
| rx_ac cover_mhz (>= 0) | 654 | 681 | 642 | 779 | 832 | 590 |
| rx_ac picked code | 2 | 3 | 2 | 3 | 3 | 2 |
| rx_ac zin_par_ohm | 56.60 | 72.89 | 59.23 | 67.85 | 65.85 | 59.63 |
| rx_ac zin_par_pf | 1.01 | 0.93 | 0.93 | 0.90 | 0.93 | 0.99 |
| rx_ac cg_drain_pole_ghz | 4.77 | 4.83 | 5.62 | 5.61 | 5.19 | 5.18 |
| rx_noise nf_db (<= 8) | 6.47 | 8.43 | 7.29 | 8.95 | 7.95 | 7.26 |
| rx_tran gain_db (>= 10) | 15.71 | 13.24 | 12.11 | 11.20 | 13.16 | 14.64 |
| tank_kick decay_db (>= 20) | 46.10 | 47.19 | 47.55 | 54.87 | 46.21 | 46.12 |
| startup err_pct (<= 5) | 6.4e-08 | 5.1e-08 | 3.0e-08 | 3.7e-08 | 8.0e-08 | 1.7e-08 |
| bias_kick decay_db (>= 20) | 20.14 | 18.19 | 25.19 | 25.06 | 20.79 | 20.57 |
| det_law ddet_mv at 13.5 mV on RX | 13.56 | 5.09 | 10.15 | 5.09 | 7.78 | 8.43 |
| det_law law_db for 3 dB more drive | 3.01 | 3.02 | 3.01 | 3.01 | 3.01 | 3.02 |
| det_law supply current, uA | 52.78 | 93.88 | 39.63 | 76.19 | 71.74 | 85.88 |

Every block keeps working at every crossing. The bias cell starts, the chain switches from TX
to RX through its logic and amplifies, the codes bracket 2.45 GHz, the tank rings down and
the detector stays square law. The gain is lowest with slow transistors and low-side
passives at 105 C (11.21 dB in AC, 11.20 dB in the transient). In the run before the headroom
pass (commit 62a90ca) that corner gave 10.14 dB.

## Misses

- NF misses at ff_hot_wcs (8.43 dB) and ss_hot_bcs (8.95 dB), and S11 misses at every
  crossing, as at the locked corners. Both rows are listed in `signoff/pending`.
- The bias cell's VGCG replica follower decays 18.19 dB over ten time constants at
  ff_hot_wcs, under the 20 dB of bias_loop_stable. Its response does not ring. The 2 pF on
  VGCG leaves a slow second time constant, which this figure counts. This is listed in
  `signoff/pending` as crossing_bias_loop, not mended yet.
