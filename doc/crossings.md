# Crossings

Written by `make crossings` (benches/crossings.py) on 2026-12-23: each block's shortest bench and
the filter's `mid` and `tune`, once, at the crossings that the specification's ranges allow, outside CI, on the
schematic as the project's configuration simulates it (so the CDTA is the extracted layout where the configuration
names one). Figures are the bench's own, as `signoff sim` printed them; the last column holds the rows the bench's
figures feed, met or missed at that corner, as `signoff sim` judged them.

| crossing | bench | figures | rows | command |
|---|---|---|---|---|
| ss_cold_low: ss, -20 C, 1.14 V, R and C typical | `tdac_dc` | ss_cold_low: ibb_c0_ua=3.9667, ibb_c1_ua=4.9595, ibb_c2_ua=5.9515, ibb_c3_ua=6.9443, ibb_c4_ua=7.9331, ibb_c5_ua=8.9258, ibb_c6_ua=9.9177, ibb_c7_ua=10.91, ibb_c8_ua=11.889, ibb_c9_ua=12.882, ibb_c10_ua=13.874, ibb_c11_ua=14.866, ibb_c12_ua=15.855, ibb_c13_ua=16.847, ibb_c14_ua=17.839, ibb_c15_ua=18.831, ibb_d_c0_pct=-8.9928e-13, ibb_d_c8_pct=2.4425e-13, ibb_d_c15_pct=-8.8818e-14, ibb_match_pct=9.3102e-10, ibb_lin_err_pct=0.065891, ib_ua=9.5157, ib2_ua=9.5157, ibr_ua=6.935, ibr2_ua=6.935, vds_min_v=0.45365, vpin_c15_v=0.45949, vpg_v=0.40876, idd_ua=90.56, idd_pd_ua=0.084318 and 3 more | no row (printed only) | `signoff sim benches/crossings.toml tdac_dc --corner ss_cold_low --samples 0 -j 2 --out build/crossings/ss_cold_low/tdac_dc` |
| ss_cold_low: ss, -20 C, 1.14 V, R and C typical | `enable_kick` | ss_cold_low: t_en=7.5864e-10, t_k1=2.0133e-07, t_k2=2.388e-07, t_e=2.005e-07, kick_fall_max_v=0.00012766, i_on=2.2574e-08, i_off=1.8348e-08, kick_ns=37.468, kick_start_ns=0.8251, en_delay_ns=0.75864, idd_on_ua=0.022574, idd_off_ua=0.018348 | met: kick_width | `signoff sim benches/crossings.toml enable_kick --corner ss_cold_low --samples 0 -j 2 --out build/crossings/ss_cold_low/enable_kick` |
| ss_cold_low: ss, -20 C, 1.14 V, R and C typical | `cds_dc` | ss_cold_low: vg_v=0.29343, vn_v=0.29343, vgen_v=0.29365, iz_off_ua=1.4827, idd_ua=276.67, vp_30_v=0.296, vpm30_v=0.289, iz_gain_p=1.0044, iz_gain_n=-0.99547, idd_pd_ua=0.026284 | no row (printed only) | `signoff sim benches/crossings.toml cds_dc --corner ss_cold_low --samples 0 -j 2 --out build/crossings/ss_cold_low/cds_dc` |
| ss_cold_low: ss, -20 C, 1.14 V, R and C typical | `lgm_gm` | ss_cold_low: zref_c0_v=0.69893, gm_c0_us=56.851, gm_ls_c0_us=37.255, gm_c0_p50_us=50.743, gm_c0_m50_us=46.849, ix_off_c0_ua=0.0075355, ix_off_x06_c0_ua=-0.66251, zref_c1_v=0.69893, gm_c1_us=73.816, gm_ls_c1_us=51.463, gm_c2_us=91.046, gm_ls_c2_us=66.996, gm_c3_us=108.45, gm_ls_c3_us=83.904, gm_c4_us=125.97, gm_ls_c4_us=102.47, gm_c5_us=143.55, gm_ls_c5_us=123.51, gm_c6_us=161.15, gm_ls_c6_us=149.13, gm_c7_us=178.73, gm_ls_c7_us=169.79, zref_c8_v=0.69893, gm_c8_us=196.25, gm_ls_c8_us=189.32, ix_off_c8_ua=-0.43741, ix_off_x06_c8_ua=-1.6427, zref_v=0.69894, ix_off_ua=-1.2835, gm_c8_x02_us=192.52 and 22 more | met: lgm_linearity | `signoff sim benches/crossings.toml lgm_gm --corner ss_cold_low --samples 0 -j 2 --out build/crossings/ss_cold_low/lgm_gm` |
| ss_cold_low: ss, -20 C, 1.14 V, R and C typical | `loop` | ss_cold_low: vret_v=0.29077, fu_p=7.6634e+07..2.0051e+08, fu_n=1.8487e+08..9.9569e+08, ph_p=-106.19..-82.137, ph_n=-107.85..-73.112, pm_p_deg=73.806, pm_n_deg=72.149, pm_deg=72.149, ugf_mhz=995.68 | met: input_loop_pm | `signoff sim benches/crossings.toml loop --corner ss_cold_low --samples 0 -j 2 --out build/crossings/ss_cold_low/loop` |
| ss_cold_low: ss, -20 C, 1.14 V, R and C typical | `mid` | ss_cold_low: vret_v=0.29011, z1_v=0.70059, z2_v=0.70758, f0_mhz=14.491, q=1.9076, bp_peak_db=0.61467, lp_dc_db=-0.0093973 | met: q_mid | `signoff sim benches/crossings.toml mid --corner ss_cold_low --samples 0 -j 2 --out build/crossings/ss_cold_low/mid` |
| ss_cold_low: ss, -20 C, 1.14 V, R and C typical | `tune` | ss_cold_low temp=-20.0: vret_c0_v=0.29011, vret_c1_v=0.29011, vret_c2_v=0.29011, vret_c3_v=0.29011, vret_c4_v=0.29011, vret_c5_v=0.29011, vret_c6_v=0.29011, vret_c7_v=0.29011, vret_c8_v=0.29011, vret_c9_v=0.29011, vret_c10_v=0.29011, vret_c11_v=0.29011, vret_c12_v=0.29011, vret_c13_v=0.29011, vret_c14_v=0.29011, vret_c15_v=0.29011, f0_c0_mhz=3.8313, f0_c1_mhz=5.1084, f0_c2_mhz=6.4082, f0_c3_mhz=7.7286, f0_c4_mhz=9.0616, f0_c5_mhz=10.415, f0_c6_mhz=11.777, f0_c7_mhz=13.144, f0_c8_mhz=14.491, f0_c9_mhz=15.847, f0_c10_mhz=17.186, f0_c11_mhz=18.505, f0_c12_mhz=19.791, f0_c13_mhz=21.05 and 5 more | met: f0_code0; f0_code15; tune_linearity; tune_linearity_tt | `signoff sim benches/crossings.toml tune --corner ss_cold_low --samples 0 -j 2 --out build/crossings/ss_cold_low/tune --at temp=-20` |
| ff_hot_low: ff, 85 C, 1.14 V, R and C typical | `tdac_dc` | ff_hot_low: ibb_c0_ua=4.2745, ibb_c1_ua=5.3448, ibb_c2_ua=6.4133, ibb_c3_ua=7.4836, ibb_c4_ua=8.5484, ibb_c5_ua=9.6187, ibb_c6_ua=10.687, ibb_c7_ua=11.757, ibb_c8_ua=12.814, ibb_c9_ua=13.884, ibb_c10_ua=14.952, ibb_c11_ua=16.022, ibb_c12_ua=17.087, ibb_c13_ua=18.156, ibb_c14_ua=19.224, ibb_c15_ua=20.294, ibb_d_c0_pct=-1.2212e-13, ibb_d_c8_pct=2.4425e-13, ibb_d_c15_pct=-4.2188e-13, ibb_match_pct=4.2014e-13, ibb_lin_err_pct=0.068538, ib_ua=10.278, ib2_ua=10.278, ibr_ua=7.4743, ibr2_ua=7.4743, vds_min_v=0.61724, vpin_c15_v=0.35359, vpg_v=0.49927, idd_ua=97.563, idd_pd_ua=0.66073 and 3 more | no row (printed only) | `signoff sim benches/crossings.toml tdac_dc --corner ff_hot_low --samples 0 -j 2 --out build/crossings/ff_hot_low/tdac_dc` |
| ff_hot_low: ff, 85 C, 1.14 V, R and C typical | `enable_kick` | ff_hot_low: t_en=5.0852e-10, t_k1=2.0106e-07, t_k2=2.3554e-07, t_e=2.005e-07, kick_fall_max_v=0.00011821, i_on=9.7852e-08, i_off=9.6949e-08, kick_ns=34.478, kick_start_ns=0.5612, en_delay_ns=0.50852, idd_on_ua=0.097852, idd_off_ua=0.096949 | met: kick_width | `signoff sim benches/crossings.toml enable_kick --corner ff_hot_low --samples 0 -j 2 --out build/crossings/ff_hot_low/enable_kick` |
| ff_hot_low: ff, 85 C, 1.14 V, R and C typical | `cds_dc` | ff_hot_low: vg_v=0.24077, vn_v=0.24077, vgen_v=0.23549, iz_off_ua=-0.21158, idd_ua=299.38, vp_30_v=0.24473, vpm30_v=0.232, iz_gain_p=0.99603, iz_gain_n=-0.99809, idd_pd_ua=0.11811 | no row (printed only) | `signoff sim benches/crossings.toml cds_dc --corner ff_hot_low --samples 0 -j 2 --out build/crossings/ff_hot_low/cds_dc` |
| ff_hot_low: ff, 85 C, 1.14 V, R and C typical | `lgm_gm` | ff_hot_low: zref_c0_v=0.60831, gm_c0_us=47.057, gm_ls_c0_us=37.227, gm_c0_p50_us=44.668, gm_c0_m50_us=42.136, ix_off_c0_ua=0.10082, ix_off_x06_c0_ua=-0.92342, zref_c1_v=0.60831, gm_c1_us=61.041, gm_ls_c1_us=49.949, gm_c2_us=74.977, gm_ls_c2_us=63.042, gm_c3_us=88.869, gm_ls_c3_us=76.438, gm_c4_us=102.71, gm_ls_c4_us=90.091, gm_c5_us=116.52, gm_ls_c5_us=103.97, gm_c6_us=130.24, gm_ls_c6_us=118.03, gm_c7_us=143.88, gm_ls_c7_us=132.27, zref_c8_v=0.60831, gm_c8_us=157.44, gm_ls_c8_us=146.65, ix_off_c8_ua=0.18637, ix_off_x06_c8_ua=-2.1, zref_v=0.60831, ix_off_ua=-1.6257, gm_c8_x02_us=144.14 and 22 more | met: lgm_linearity | `signoff sim benches/crossings.toml lgm_gm --corner ff_hot_low --samples 0 -j 2 --out build/crossings/ff_hot_low/lgm_gm` |
| ff_hot_low: ff, 85 C, 1.14 V, R and C typical | `loop` | ff_hot_low: vret_v=0.24149, fu_p=5.6793e+07..1.3039e+08, fu_n=1.1898e+08..5.1266e+08, ph_p=-101.66..-72.113, ph_n=-88.71..-79.189, pm_p_deg=78.335, pm_n_deg=91.29, pm_deg=78.335, ugf_mhz=130.39 | met: input_loop_pm | `signoff sim benches/crossings.toml loop --corner ff_hot_low --samples 0 -j 2 --out build/crossings/ff_hot_low/loop` |
| ff_hot_low: ff, 85 C, 1.14 V, R and C typical | `mid` | ff_hot_low: vret_v=0.24257, z1_v=0.62955, z2_v=0.62995, f0_mhz=11.365, q=1.8141, bp_peak_db=0.27738, lp_dc_db=0.29412 | met: q_mid | `signoff sim benches/crossings.toml mid --corner ff_hot_low --samples 0 -j 2 --out build/crossings/ff_hot_low/mid` |
| ff_hot_low: ff, 85 C, 1.14 V, R and C typical | `tune` | ff_hot_low temp=85.0: vret_c0_v=0.24257, vret_c1_v=0.24257, vret_c2_v=0.24257, vret_c3_v=0.24257, vret_c4_v=0.24257, vret_c5_v=0.24257, vret_c6_v=0.24257, vret_c7_v=0.24257, vret_c8_v=0.24257, vret_c9_v=0.24257, vret_c10_v=0.24257, vret_c11_v=0.24257, vret_c12_v=0.24257, vret_c13_v=0.24257, vret_c14_v=0.24257, vret_c15_v=0.24257, f0_c0_mhz=3.2796, f0_c1_mhz=4.3171, f0_c2_mhz=5.3561, f0_c3_mhz=6.3913, f0_c4_mhz=7.4118, f0_c5_mhz=8.4258, f0_c6_mhz=9.4246, f0_c7_mhz=10.41, f0_c8_mhz=11.365, f0_c9_mhz=12.312, f0_c10_mhz=13.235, f0_c11_mhz=14.134, f0_c12_mhz=15.001, f0_c13_mhz=15.842 and 5 more | missed: row tune_linearity_tt, missed on the schematic: 5.45164 % (at most 3) at ff_hot_low temp=85.0 | `signoff sim benches/crossings.toml tune --corner ff_hot_low --samples 0 -j 2 --out build/crossings/ff_hot_low/tune --at temp=85` |
| ff_wcs: ff, 85 C, 1.26 V, R and C high (wcs) | `tdac_dc` | ff_wcs: ibb_c0_ua=4.4019, ibb_c1_ua=5.5039, ibb_c2_ua=6.6042, ibb_c3_ua=7.7062, ibb_c4_ua=8.8034, ibb_c5_ua=9.9053, ibb_c6_ua=11.006, ibb_c7_ua=12.107, ibb_c8_ua=13.198, ibb_c9_ua=14.3, ibb_c10_ua=15.4, ibb_c11_ua=16.502, ibb_c12_ua=17.599, ibb_c13_ua=18.7, ibb_c14_ua=19.8, ibb_c15_ua=20.902, ibb_d_c0_pct=-2.2204e-13, ibb_d_c8_pct=1.1102e-13, ibb_d_c15_pct=1.3323e-13, ibb_match_pct=2.7301e-12, ibb_lin_err_pct=0.056068, ib_ua=10.587, ib2_ua=10.587, ibr_ua=7.6984, ibr2_ua=7.6984, vds_min_v=0.72242, vpin_c15_v=0.35685, vpg_v=0.61359, idd_ua=100.45, idd_pd_ua=0.70003 and 3 more | no row (printed only) | `signoff sim benches/crossings.toml tdac_dc --corner ff_wcs --samples 0 -j 2 --out build/crossings/ff_wcs/tdac_dc` |
| ff_wcs: ff, 85 C, 1.26 V, R and C high (wcs) | `enable_kick` | ff_wcs: t_en=4.4791e-10, t_k1=2.01e-07, t_k2=2.4219e-07, t_e=2.005e-07, kick_fall_max_v=0.00011817, i_on=1.0929e-07, i_off=1.0762e-07, kick_ns=41.198, kick_start_ns=0.4919, en_delay_ns=0.44791, idd_on_ua=0.10929, idd_off_ua=0.10762 | met: kick_width | `signoff sim benches/crossings.toml enable_kick --corner ff_wcs --samples 0 -j 2 --out build/crossings/ff_wcs/enable_kick` |
| ff_wcs: ff, 85 C, 1.26 V, R and C high (wcs) | `cds_dc` | ff_wcs: vg_v=0.25223, vn_v=0.25223, vgen_v=0.24752, iz_off_ua=-0.016736, idd_ua=309.77, vp_30_v=0.25616, vpm30_v=0.24314, iz_gain_p=1.0008, iz_gain_n=-1.0003, idd_pd_ua=0.12471 | no row (printed only) | `signoff sim benches/crossings.toml cds_dc --corner ff_wcs --samples 0 -j 2 --out build/crossings/ff_wcs/cds_dc` |
| ff_wcs: ff, 85 C, 1.26 V, R and C high (wcs) | `lgm_gm` | ff_wcs: zref_c0_v=0.65475, gm_c0_us=47.284, gm_ls_c0_us=37.252, gm_c0_p50_us=44.785, gm_c0_m50_us=42.475, ix_off_c0_ua=0.30255, ix_off_x06_c0_ua=-0.72364, zref_c1_v=0.65475, gm_c1_us=61.231, gm_ls_c1_us=49.787, gm_c2_us=75.107, gm_ls_c2_us=62.605, gm_c3_us=88.92, gm_ls_c3_us=75.638, gm_c4_us=102.67, gm_ls_c4_us=88.841, gm_c5_us=116.35, gm_ls_c5_us=102.18, gm_c6_us=129.95, gm_ls_c6_us=115.65, gm_c7_us=143.48, gm_ls_c7_us=129.22, zref_c8_v=0.65475, gm_c8_us=156.92, gm_ls_c8_us=142.88, ix_off_c8_ua=0.64092, ix_off_x06_c8_ua=-1.6995, zref_v=0.65475, ix_off_ua=-1.2623, gm_c8_x02_us=142.43 and 22 more | met: lgm_linearity | `signoff sim benches/crossings.toml lgm_gm --corner ff_wcs --samples 0 -j 2 --out build/crossings/ff_wcs/lgm_gm` |
| ff_wcs: ff, 85 C, 1.26 V, R and C high (wcs) | `loop` | ff_wcs: vret_v=0.25216, fu_p=5.5673e+07..1.3435e+08, fu_n=1.255e+08..5.8264e+08, ph_p=-98.414..-69.232, ph_n=-93.26..-75.721, pm_p_deg=81.586, pm_n_deg=86.74, pm_deg=81.586, ugf_mhz=134.35 | met: input_loop_pm | `signoff sim benches/crossings.toml loop --corner ff_wcs --samples 0 -j 2 --out build/crossings/ff_wcs/loop` |
| ff_wcs: ff, 85 C, 1.26 V, R and C high (wcs) | `mid` | ff_wcs: vret_v=0.25629, z1_v=0.68924, z2_v=0.69013, f0_mhz=10.632, q=1.6321, bp_peak_db=-0.64378, lp_dc_db=0.28757 | met: q_mid | `signoff sim benches/crossings.toml mid --corner ff_wcs --samples 0 -j 2 --out build/crossings/ff_wcs/mid` |
| ff_wcs: ff, 85 C, 1.26 V, R and C high (wcs) | `tune` | ff_wcs temp=85.0: vret_c0_v=0.25629, vret_c1_v=0.25629, vret_c2_v=0.25629, vret_c3_v=0.25629, vret_c4_v=0.25629, vret_c5_v=0.25629, vret_c6_v=0.25629, vret_c7_v=0.25629, vret_c8_v=0.25629, vret_c9_v=0.25629, vret_c10_v=0.25629, vret_c11_v=0.25629, vret_c12_v=0.25629, vret_c13_v=0.25629, vret_c14_v=0.25629, vret_c15_v=0.25629, f0_c0_mhz=3.0946, f0_c1_mhz=4.0562, f0_c2_mhz=5.0198, f0_c3_mhz=5.9812, f0_c4_mhz=6.9313, f0_c5_mhz=7.8765, f0_c6_mhz=8.8096, f0_c7_mhz=9.7323, f0_c8_mhz=10.632, f0_c9_mhz=11.526, f0_c10_mhz=12.401, f0_c11_mhz=13.259, f0_c12_mhz=14.091, f0_c13_mhz=14.904 and 5 more | missed: row tune_linearity_tt, missed on the schematic: 4.40727 % (at most 3) at ff_wcs temp=85.0 | `signoff sim benches/crossings.toml tune --corner ff_wcs --samples 0 -j 2 --out build/crossings/ff_wcs/tune --at temp=85` |
| ff_wcs_low: ff, 85 C, 1.14 V, R and C high (wcs) | `tdac_dc` | ff_wcs_low: ibb_c0_ua=4.2745, ibb_c1_ua=5.3448, ibb_c2_ua=6.4133, ibb_c3_ua=7.4836, ibb_c4_ua=8.5484, ibb_c5_ua=9.6187, ibb_c6_ua=10.687, ibb_c7_ua=11.757, ibb_c8_ua=12.814, ibb_c9_ua=13.884, ibb_c10_ua=14.952, ibb_c11_ua=16.022, ibb_c12_ua=17.087, ibb_c13_ua=18.156, ibb_c14_ua=19.224, ibb_c15_ua=20.294, ibb_d_c0_pct=-1.2212e-13, ibb_d_c8_pct=2.4425e-13, ibb_d_c15_pct=-4.2188e-13, ibb_match_pct=4.2014e-13, ibb_lin_err_pct=0.068538, ib_ua=10.278, ib2_ua=10.278, ibr_ua=7.4743, ibr2_ua=7.4743, vds_min_v=0.61724, vpin_c15_v=0.35359, vpg_v=0.49927, idd_ua=97.563, idd_pd_ua=0.66073 and 3 more | no row (printed only) | `signoff sim benches/crossings.toml tdac_dc --corner ff_wcs_low --samples 0 -j 2 --out build/crossings/ff_wcs_low/tdac_dc` |
| ff_wcs_low: ff, 85 C, 1.14 V, R and C high (wcs) | `enable_kick` | ff_wcs_low: t_en=5.1879e-10, t_k1=2.0108e-07, t_k2=2.4236e-07, t_e=2.005e-07, kick_fall_max_v=0.00011001, i_on=9.818e-08, i_off=9.6949e-08, kick_ns=41.287, kick_start_ns=0.572, en_delay_ns=0.51879, idd_on_ua=0.09818, idd_off_ua=0.096949 | met: kick_width | `signoff sim benches/crossings.toml enable_kick --corner ff_wcs_low --samples 0 -j 2 --out build/crossings/ff_wcs_low/enable_kick` |
| ff_wcs_low: ff, 85 C, 1.14 V, R and C high (wcs) | `cds_dc` | ff_wcs_low: vg_v=0.24449, vn_v=0.24449, vgen_v=0.23951, iz_off_ua=-0.16554, idd_ua=299.36, vp_30_v=0.24847, vpm30_v=0.23534, iz_gain_p=0.99661, iz_gain_n=-0.99784, idd_pd_ua=0.11811 | no row (printed only) | `signoff sim benches/crossings.toml cds_dc --corner ff_wcs_low --samples 0 -j 2 --out build/crossings/ff_wcs_low/cds_dc` |
| ff_wcs_low: ff, 85 C, 1.14 V, R and C high (wcs) | `lgm_gm` | ff_wcs_low: zref_c0_v=0.63826, gm_c0_us=47.842, gm_ls_c0_us=37.734, gm_c0_p50_us=45.353, gm_c0_m50_us=42.953, ix_off_c0_ua=0.095, ix_off_x06_c0_ua=-0.95651, zref_c1_v=0.63826, gm_c1_us=61.95, gm_ls_c1_us=50.464, gm_c2_us=76.004, gm_ls_c2_us=63.513, gm_c3_us=90.004, gm_ls_c3_us=76.805, gm_c4_us=103.95, gm_ls_c4_us=90.292, gm_c5_us=117.82, gm_ls_c5_us=103.94, gm_c6_us=131.62, gm_ls_c6_us=117.73, gm_c7_us=145.34, gm_ls_c7_us=131.64, zref_c8_v=0.63826, gm_c8_us=158.96, gm_ls_c8_us=145.66, ix_off_c8_ua=0.20053, ix_off_x06_c8_ua=-2.1738, zref_v=0.63826, ix_off_ua=-1.6867, gm_c8_x02_us=145.08 and 22 more | met: lgm_linearity | `signoff sim benches/crossings.toml lgm_gm --corner ff_wcs_low --samples 0 -j 2 --out build/crossings/ff_wcs_low/lgm_gm` |
| ff_wcs_low: ff, 85 C, 1.14 V, R and C high (wcs) | `loop` | ff_wcs_low: vret_v=0.24494, fu_p=5.2972e+07..1.3026e+08, fu_n=1.1449e+08..5.5811e+08, ph_p=-97.987..-68.929, ph_n=-92.196..-76.327, pm_p_deg=82.013, pm_n_deg=87.804, pm_deg=82.013, ugf_mhz=130.26 | met: input_loop_pm | `signoff sim benches/crossings.toml loop --corner ff_wcs_low --samples 0 -j 2 --out build/crossings/ff_wcs_low/loop` |
| ff_wcs_low: ff, 85 C, 1.14 V, R and C high (wcs) | `mid` | ff_wcs_low: vret_v=0.24624, z1_v=0.66163, z2_v=0.66183, f0_mhz=10.478, q=1.629, bp_peak_db=-0.65524, lp_dc_db=0.26758 | met: q_mid | `signoff sim benches/crossings.toml mid --corner ff_wcs_low --samples 0 -j 2 --out build/crossings/ff_wcs_low/mid` |
| ff_wcs_low: ff, 85 C, 1.14 V, R and C high (wcs) | `tune` | ff_wcs_low temp=85.0: vret_c0_v=0.24624, vret_c1_v=0.24624, vret_c2_v=0.24624, vret_c3_v=0.24624, vret_c4_v=0.24624, vret_c5_v=0.24624, vret_c6_v=0.24624, vret_c7_v=0.24624, vret_c8_v=0.24624, vret_c9_v=0.24624, vret_c10_v=0.24624, vret_c11_v=0.24624, vret_c12_v=0.24624, vret_c13_v=0.24624, vret_c14_v=0.24624, vret_c15_v=0.24624, f0_c0_mhz=3.0391, f0_c1_mhz=3.9867, f0_c2_mhz=4.9387, f0_c3_mhz=5.8895, f0_c4_mhz=6.8284, f0_c5_mhz=7.7626, f0_c6_mhz=8.6839, f0_c7_mhz=9.594, f0_c8_mhz=10.478, f0_c9_mhz=11.356, f0_c10_mhz=12.214, f0_c11_mhz=13.052, f0_c12_mhz=13.862, f0_c13_mhz=14.65 and 5 more | missed: row tune_linearity_tt, missed on the schematic: 4.89389 % (at most 3) at ff_wcs_low temp=85.0 | `signoff sim benches/crossings.toml tune --corner ff_wcs_low --samples 0 -j 2 --out build/crossings/ff_wcs_low/tune --at temp=85` |
| ss_bcs: ss, -20 C, 1.14 V, R and C low (bcs) | `tdac_dc` | ss_bcs: ibb_c0_ua=3.9667, ibb_c1_ua=4.9595, ibb_c2_ua=5.9515, ibb_c3_ua=6.9443, ibb_c4_ua=7.9331, ibb_c5_ua=8.9258, ibb_c6_ua=9.9177, ibb_c7_ua=10.91, ibb_c8_ua=11.889, ibb_c9_ua=12.882, ibb_c10_ua=13.874, ibb_c11_ua=14.866, ibb_c12_ua=15.855, ibb_c13_ua=16.847, ibb_c14_ua=17.839, ibb_c15_ua=18.831, ibb_d_c0_pct=-8.9928e-13, ibb_d_c8_pct=2.4425e-13, ibb_d_c15_pct=-8.8818e-14, ibb_match_pct=9.3102e-10, ibb_lin_err_pct=0.065891, ib_ua=9.5157, ib2_ua=9.5157, ibr_ua=6.935, ibr2_ua=6.935, vds_min_v=0.45365, vpin_c15_v=0.45949, vpg_v=0.40876, idd_ua=90.56, idd_pd_ua=0.084318 and 3 more | no row (printed only) | `signoff sim benches/crossings.toml tdac_dc --corner ss_bcs --samples 0 -j 2 --out build/crossings/ss_bcs/tdac_dc` |
| ss_bcs: ss, -20 C, 1.14 V, R and C low (bcs) | `enable_kick` | ss_bcs: t_en=7.432e-10, t_k1=2.0131e-07, t_k2=2.3213e-07, t_e=2.005e-07, kick_fall_max_v=0.00013666, i_on=2.2524e-08, i_off=1.8348e-08, kick_ns=30.814, kick_start_ns=0.8094, en_delay_ns=0.7432, idd_on_ua=0.022524, idd_off_ua=0.018348 | met: kick_width | `signoff sim benches/crossings.toml enable_kick --corner ss_bcs --samples 0 -j 2 --out build/crossings/ss_bcs/enable_kick` |
| ss_bcs: ss, -20 C, 1.14 V, R and C low (bcs) | `cds_dc` | ss_bcs: vg_v=0.28872, vn_v=0.28872, vgen_v=0.28865, iz_off_ua=1.477, idd_ua=276.73, vp_30_v=0.29129, vpm30_v=0.28432, iz_gain_p=1.0046, iz_gain_n=-0.99562, idd_pd_ua=0.026284 | no row (printed only) | `signoff sim benches/crossings.toml cds_dc --corner ss_bcs --samples 0 -j 2 --out build/crossings/ss_bcs/cds_dc` |
| ss_bcs: ss, -20 C, 1.14 V, R and C low (bcs) | `lgm_gm` | ss_bcs: zref_c0_v=0.67185, gm_c0_us=55.909, gm_ls_c0_us=36.397, gm_c0_p50_us=49.793, gm_c0_m50_us=45.871, ix_off_c0_ua=0.013284, ix_off_x06_c0_ua=-0.63623, zref_c1_v=0.67185, gm_c1_us=72.635, gm_ls_c1_us=50.309, gm_c2_us=89.636, gm_ls_c2_us=65.522, gm_c3_us=106.83, gm_ls_c3_us=82.069, gm_c4_us=124.14, gm_ls_c4_us=100.19, gm_c5_us=141.53, gm_ls_c5_us=120.54, gm_c6_us=158.96, gm_ls_c6_us=145.19, gm_c7_us=176.38, gm_ls_c7_us=167.28, zref_c8_v=0.67185, gm_c8_us=193.76, gm_ls_c8_us=186.15, ix_off_c8_ua=-0.41536, ix_off_x06_c8_ua=-1.58, zref_v=0.67185, ix_off_ua=-1.2322, gm_c8_x02_us=190.21 and 22 more | met: lgm_linearity | `signoff sim benches/crossings.toml lgm_gm --corner ss_bcs --samples 0 -j 2 --out build/crossings/ss_bcs/lgm_gm` |
| ss_bcs: ss, -20 C, 1.14 V, R and C low (bcs) | `loop` | ss_bcs: vret_v=0.28643, fu_p=8.0744e+07..1.9833e+08, fu_n=1.8684e+08..9.616e+08, ph_p=-110.28..-84.69, ph_n=-104.54..-77.075, pm_p_deg=69.724, pm_n_deg=75.457, pm_deg=69.724, ugf_mhz=198.33 | met: input_loop_pm | `signoff sim benches/crossings.toml loop --corner ss_bcs --samples 0 -j 2 --out build/crossings/ss_bcs/loop` |
| ss_bcs: ss, -20 C, 1.14 V, R and C low (bcs) | `mid` | ss_bcs: vret_v=0.28542, z1_v=0.67351, z2_v=0.68089, f0_mhz=15.806, q=2.2504, bp_peak_db=2.0148, lp_dc_db=-0.0010871 | met: q_mid | `signoff sim benches/crossings.toml mid --corner ss_bcs --samples 0 -j 2 --out build/crossings/ss_bcs/mid` |
| ss_bcs: ss, -20 C, 1.14 V, R and C low (bcs) | `tune` | ss_bcs temp=-20.0: vret_c0_v=0.28543, vret_c1_v=0.28543, vret_c2_v=0.28543, vret_c3_v=0.28543, vret_c4_v=0.28543, vret_c5_v=0.28543, vret_c6_v=0.28542, vret_c7_v=0.28542, vret_c8_v=0.28542, vret_c9_v=0.28542, vret_c10_v=0.28542, vret_c11_v=0.28542, vret_c12_v=0.28542, vret_c13_v=0.28542, vret_c14_v=0.28542, vret_c15_v=0.28542, f0_c0_mhz=4.175, f0_c1_mhz=5.5805, f0_c2_mhz=7.0076, f0_c3_mhz=8.4544, f0_c4_mhz=9.9128, f0_c5_mhz=11.389, f0_c6_mhz=12.87, f0_c7_mhz=14.352, f0_c8_mhz=15.805, f0_c9_mhz=17.262, f0_c10_mhz=18.695, f0_c11_mhz=20.099, f0_c12_mhz=21.463, f0_c13_mhz=22.793 and 5 more | met: f0_code0; f0_code15; tune_linearity; tune_linearity_tt | `signoff sim benches/crossings.toml tune --corner ss_bcs --samples 0 -j 2 --out build/crossings/ss_bcs/tune --at temp=-20` |
