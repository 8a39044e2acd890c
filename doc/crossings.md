# Corner crossings

The locked corners pair slow devices with high-value passives, low supply and 125 C, and fast devices with low-value passives, high supply and -40 C. The specification's ranges (1.71 to 1.89 V, -40 to 125 C, passives either way) also allow the crossings below. Each block's short bench (vco, divider, pump, output) was run at every crossing, outside CI and without mismatch samples, first on the schematic divider and then on its extracted netlist with the repaired VCO, the CML bias and the redrawn divider. The loop bench was not run there.

| crossing | process | vdd (V) | temperature (C) | res and cap |
|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high |
| fast_hot | ff | 1.71 | 125 | low |
| slow_rc_low | ss | 1.71 | 125 | low |
| fast_rc_high | ff | 1.89 | -40 | high |

`make crossings` writes a scratch configuration with `python3 -m lysynth.crossings`. It holds the design's library, SPICE options and the four benches, with the crossings as its only corners, and `signoff sim` runs it three corners at a time into build/crossings/. The run recorded here was made by `make crossings` on 2026-12-20, with the PFD whose switch gates are all two stages from their flip-flops. It took 18 minutes of wall time on three processes.

## Results on the extracted divider

`make crossings` at commit 21c694d ran the four benches on the final extracted divider (CML cells drawn compactly, DCVSL cells with keepers, coupled CML-to-CMOS shifter) in 22.6 minutes of wall time and 62 CPU minutes on three processes, beside the whole lock and the divider's window sweep. Three rows fail at a crossing, as on the drawing before (commit a835db4). The divider miscounts at fast_hot and at slow_rc_low, and the VCO's tail loses saturation at slow_rc_low.

| row | limit | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|
| bank_low (GHz) | at most 2.35 | 2.041 | 2.255 | 2.257 | 2.037 |
| bank_high (GHz) | at least 2.45 | 2.559 | 2.788 | 2.791 | 2.546 |
| band_overlap (MHz) | at least 0 | 80.3 | 99.5 | 101.9 | 71.4 |
| band_drift (MHz, project row) | at least 0 | 27.6 | 39.9 | 34.5 | 34.7 |
| vco_device_stress (V, project row) | at most 1.95 | 1.747 | 1.762 | 1.795 | 1.920 |
| vco_tail_margin (mV, project row) | at least 50 | 114.2 | 107.1 | -47.0, missed | 539.4 |
| divider_count (ratios 16 to 31 at 2.7 GHz) | 0 misses | 0 | 9, missed | 15, missed | 0 |
| divider_swing_margin (mV, project row) | at least 50 | 204 | 56 | 62 | 215 |
| divider delay to div (ps, printed) | | 1486 | 1075 | 1416 | 977 |
| divider_device_stress_v (V, printed) | | 1.947 | 1.946 | 1.917 | 2.166 |
| ref_spur (dBc) | at most -40 | -84.0 | -97.5 | -97.7 | -107.0 |
| clock_out_count (project row) | 0 | 0 | 0 | 0 | 0 |
| clock_out_swing (%, project row) | at least 90 | 103.9 | 102.5 | 102.8 | 102.7 |

At fast_hot (ff, 1.71 V, 125 C, passives low) and slow_rc_low (ss, 1.71 V, 125 C, passives low) the divider counted 33 input periods for the word 31 that followed a cycle of 16, and the testbench's later word changes, placed from the predicted edges, then fell outside their window, so the later ratios were off and the bench stopped. Both crossings give the CML cells the V/R reference's highest current, at which 362 to 364 mV switches a pair fully, while the first cell's output swings about 420 mV. The three repairs tried are in doc/failures/divider-crossing-hot-jump.md. With a DC-coupled CML-to-CMOS shifter and a half-current second cell the divider counted every ratio at both crossings, but that shifter could not switch at slow_cold (doc/failures/divider-dc-shifter-cold.md).

The VCO's tail takes 300 units of nbias, and at slow_rc_low the beta multiplier gives 17.1 uA a unit, so the tail carries 60 % more than at slow and its drain falls below its saturation voltage by up to 47 mV. Every other VCO figure holds there.

These failures stand in signoff/pending (crossings-extracted). The tables under "Every figure" below are those of the schematic run, because the table writer stops on the divider's missing figures at fast_hot and slow_rc_low.

## Results on the schematic divider

Every row that these benches feed holds at every crossing. The scratch configuration holds no rows, so `signoff sim` printed the figures without judging them, and the table below sets them against the rows' limits.

| row | limit | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|
| bank_low (GHz) | at most 2.35 | 2.055 | 2.276 | 2.280 | 2.048 |
| bank_high (GHz) | at least 2.45 | 2.600 | 2.839 | 2.849 | 2.583 |
| band_overlap (MHz) | at least 0 | 83.3 | 102.8 | 107.5 | 73.6 |
| band_drift (MHz, project row) | at least 0 | 27.4 | 42.2 | 32.1 | 23.7 |
| divider_count (ratios 16 to 31 at 2.7 GHz) | 0 misses | 0 | 0 | 0 | 0 |
| ref_spur (dBc) | at most -40 | -84.9 | -98.5 | -97.6 | -108.0 |
| clock_out_count (project row) | 0 | 0 | 0 | 0 | 0 |
| clock_out_swing (%, project row) | at least 90 | 103.8 | 102.5 | 102.8 | 102.7 |

The beta multiplier's current moves far more at the crossings than at the locked corners, because it falls with a larger resistor and with faster devices. It is 6.6 uA at fast_rc_high and 17.1 uA at slow_rc_low, against 9.8 to 10.7 uA at the locked corners. Every block biased from it follows. At fast_rc_high the VCO draws 2.37 mA and swings 0.76 V at its lock band, the least of any case, and the divider draws 1.48 mA. The lowest band (31, near 2.05 GHz) then spans 84.2 MHz of the control-voltage window, short of the 90 MHz that the bank's plan gives each band, while the lock band (6) reaches 68.3 MHz above vhold and 55.4 MHz below it. The VCO's phase noise and the jitter at that crossing were not estimated, because the blocks bench was not run there.

The pump holds Icp R1 at 0.90 V at 1.71 V and at 1.00 V at 1.89 V, since the converter sets it from a fixed fraction of vdd. Its up/down mismatch stays within 1.03 % across the window (fast_hot at 0.45 V). At slow_cold the pulses are longest (241 and 251 ps), and the net charge at aligned inputs is largest (a static phase offset of -17.4 ps) with 131 uV of ripple. The reference spur there is -84.9 dBc, 45 dB inside its row. The switch-gate skew stays within 3.4 ps at turn-on and 9.3 ps at turn-off at every crossing.

## Every figure

The tables below were written by `python3 -m lysynth.crossings --tables build/crossings signoff/lysynth.toml signoff/lysynth.limits.toml` from the run's bench logs. Each figure stands beside the rows that name it and their limits.

### vco

| figure | row and limit | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|
| bank_low_ghz | bank_low, at most 2.35 | 2.0553 | 2.2755 | 2.27983 | 2.04774 |
| bank_high_ghz | bank_high, at least 2.45 | 2.60042 | 2.83914 | 2.84891 | 2.58321 |
| band_overlap_mhz | band_overlap, at least 0 | 83.2632 | 102.775 | 107.521 | 73.597 |
| band_step_max_mhz |  | 17.6659 | 17.2796 | 17.0964 | 18.0484 |
| vctrl_cap_ff_at_0v45 |  | 3328.15 | 2772.13 | 2932.74 | 3289.42 |
| vctrl_cap_ff_at_1v25 |  | 1878.83 | 1378.65 | 1484.79 | 1971.06 |
| band00_mhz_at_0v45 |  | 2450.77 | 2662.45 | 2665.77 | 2445.76 |
| band00_mhz_at_vhold |  | 2516.97 | 2754.41 | 2759.08 | 2506.79 |
| band00_mhz_at_1v25 |  | 2600.42 | 2839.14 | 2848.91 | 2583.21 |
| band00_gain_mhz_per_v |  | 194.097 | 235.737 | 245.06 | 175.026 |
| band00_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band00_reach_up_mhz |  | 83.4551 | 84.7334 | 89.8249 | 76.423 |
| band00_reach_down_mhz |  | 66.2008 | 91.9614 | 93.3126 | 61.0316 |
| band00_swing_v |  | 1.09949 | 1.22875 | 1.23858 | 0.839987 |
| band01_mhz_at_0v45 |  | 2434.24 | 2646.74 | 2650.24 | 2428.75 |
| band01_mhz_at_vhold |  | 2499.3 | 2737.13 | 2741.99 | 2488.74 |
| band01_mhz_at_1v25 |  | 2581.13 | 2820.42 | 2830.3 | 2563.63 |
| band01_gain_mhz_per_v |  | 190.489 | 231.826 | 240.96 | 171.34 |
| band01_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band01_reach_up_mhz |  | 81.8342 | 83.2908 | 88.3143 | 74.8869 |
| band01_reach_down_mhz |  | 65.0581 | 90.3872 | 91.746 | 59.9928 |
| band01_swing_v |  | 1.08295 | 1.21868 | 1.22826 | 0.827513 |
| band02_mhz_at_0v45 |  | 2418.47 | 2631.31 | 2634.97 | 2412.59 |
| band02_mhz_at_vhold |  | 2482.58 | 2720.18 | 2725.21 | 2471.65 |
| band02_mhz_at_1v25 |  | 2562.92 | 2802.13 | 2812.09 | 2545.12 |
| band02_gain_mhz_per_v |  | 187.162 | 227.964 | 237.027 | 167.838 |
| band02_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band02_reach_up_mhz |  | 80.3384 | 81.9489 | 86.879 | 73.4692 |
| band02_reach_down_mhz |  | 64.1096 | 88.8644 | 90.2334 | 59.0598 |
| band02_swing_v |  | 1.06615 | 1.20481 | 1.21578 | 0.813674 |
| band03_mhz_at_0v45 |  | 2402.35 | 2616.07 | 2619.9 | 2396.13 |
| band03_mhz_at_vhold |  | 2465.47 | 2703.42 | 2708.63 | 2454.21 |
| band03_mhz_at_1v25 |  | 2544.28 | 2784.04 | 2794.09 | 2526.24 |
| band03_gain_mhz_per_v |  | 183.853 | 224.104 | 233.069 | 164.541 |
| band03_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band03_reach_up_mhz |  | 78.8092 | 80.6141 | 85.4628 | 72.0315 |
| band03_reach_down_mhz |  | 63.1215 | 87.3529 | 88.734 | 58.0733 |
| band03_swing_v |  | 1.05109 | 1.19614 | 1.20555 | 0.80166 |
| band04_mhz_at_0v45 |  | 2387.76 | 2601.27 | 2605.1 | 2381.23 |
| band04_mhz_at_vhold |  | 2450.04 | 2687.17 | 2692.39 | 2438.44 |
| band04_mhz_at_1v25 |  | 2527.51 | 2766.55 | 2776.54 | 2509.25 |
| band04_gain_mhz_per_v |  | 180.911 | 220.828 | 229.317 | 161.655 |
| band04_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band04_reach_up_mhz |  | 77.4691 | 79.3794 | 84.1469 | 70.8055 |
| band04_reach_down_mhz |  | 62.2827 | 85.8977 | 87.2921 | 57.2129 |
| band04_swing_v |  | 1.03098 | 1.18274 | 1.19115 | 0.785245 |
| band05_mhz_at_0v45 |  | 2372.19 | 2586.6 | 2590.57 | 2365.34 |
| band05_mhz_at_vhold |  | 2433.69 | 2671.06 | 2676.44 | 2421.61 |
| band05_mhz_at_1v25 |  | 2509.6 | 2749.17 | 2759.25 | 2491.09 |
| band05_gain_mhz_per_v |  | 176.481 | 217.537 | 225.544 | 158.206 |
| band05_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band05_reach_up_mhz |  | 75.9046 | 78.1102 | 82.8061 | 69.4823 |
| band05_reach_down_mhz |  | 61.4984 | 84.4638 | 85.8782 | 56.2752 |
| band05_swing_v |  | 1.01556 | 1.17289 | 1.18137 | 0.773124 |
| band06_mhz_at_0v45 |  | 2357.37 | 2572.18 | 2576.26 | 2350.22 |
| band06_mhz_at_vhold |  | 2418.03 | 2655.27 | 2660.78 | 2405.64 |
| band06_mhz_at_1v25 |  | 2492.64 | 2732.19 | 2742.31 | 2473.89 |
| band06_gain_mhz_per_v |  | 175.164 | 214.045 | 222.069 | 155.299 |
| band06_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band06_reach_up_mhz |  | 74.6121 | 76.916 | 81.534 | 68.256 |
| band06_reach_down_mhz |  | 60.6588 | 83.0928 | 84.5163 | 55.4191 |
| band06_swing_v |  | 0.998871 | 1.16085 | 1.16873 | 0.759785 |
| band07_mhz_at_0v45 |  | 2342.22 | 2557.91 | 2562.13 | 2334.83 |
| band07_mhz_at_vhold |  | 2402 | 2639.66 | 2645.29 | 2389.35 |
| band07_mhz_at_1v25 |  | 2475.29 | 2715.38 | 2725.54 | 2456.36 |
| band07_gain_mhz_per_v |  | 172.25 | 210.517 | 218.666 | 152.358 |
| band07_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band07_reach_up_mhz |  | 73.2905 | 75.7118 | 80.2572 | 67.0082 |
| band07_reach_down_mhz |  | 59.7752 | 81.75 | 83.1596 | 54.5177 |
| band07_swing_v |  | 0.984046 | 1.15177 | 1.15958 | 0.747973 |
| band08_mhz_at_0v45 |  | 2331.06 | 2544.58 | 2548.76 | 2323.47 |
| band08_mhz_at_vhold |  | 2390.25 | 2625.09 | 2630.67 | 2377.39 |
| band08_mhz_at_1v25 |  | 2462.62 | 2699.77 | 2709.82 | 2443.47 |
| band08_gain_mhz_per_v |  | 170.362 | 207.459 | 215.584 | 150.189 |
| band08_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band08_reach_up_mhz |  | 72.3736 | 74.6741 | 79.1559 | 66.0766 |
| band08_reach_down_mhz |  | 59.1927 | 80.5158 | 81.9092 | 53.9229 |
| band08_swing_v |  | 0.965494 | 1.13694 | 1.14399 | 0.73268 |
| band09_mhz_at_0v45 |  | 2316.35 | 2530.82 | 2535.11 | 2308.56 |
| band09_mhz_at_vhold |  | 2374.71 | 2610.06 | 2615.73 | 2361.62 |
| band09_mhz_at_1v25 |  | 2445.95 | 2683.59 | 2693.68 | 2426.5 |
| band09_gain_mhz_per_v |  | 167.584 | 204.178 | 212.266 | 147.471 |
| band09_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band09_reach_up_mhz |  | 71.2396 | 73.5255 | 77.948 | 64.8808 |
| band09_reach_down_mhz |  | 58.3568 | 79.2453 | 80.6222 | 53.0561 |
| band09_swing_v |  | 0.949751 | 1.12666 | 1.13469 | 0.720615 |
| band10_mhz_at_0v45 |  | 2302.32 | 2517.28 | 2521.67 | 2294.36 |
| band10_mhz_at_vhold |  | 2359.92 | 2595.29 | 2601.06 | 2346.61 |
| band10_mhz_at_1v25 |  | 2430.01 | 2667.73 | 2677.86 | 2410.39 |
| band10_gain_mhz_per_v |  | 165.128 | 201.098 | 209.012 | 144.987 |
| band10_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band10_reach_up_mhz |  | 70.0835 | 72.4421 | 76.8058 | 63.7734 |
| band10_reach_down_mhz |  | 57.5998 | 78.0076 | 79.3879 | 52.2554 |
| band10_swing_v |  | 0.932546 | 1.11627 | 1.12259 | 0.708013 |
| band11_mhz_at_0v45 |  | 2288 | 2503.9 | 2508.37 | 2279.94 |
| band11_mhz_at_vhold |  | 2344.79 | 2580.67 | 2586.54 | 2331.34 |
| band11_mhz_at_1v25 |  | 2413.69 | 2652.03 | 2662.2 | 2393.98 |
| band11_gain_mhz_per_v |  | 162.604 | 198.115 | 205.762 | 142.431 |
| band11_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band11_reach_up_mhz |  | 68.8989 | 71.3543 | 75.6517 | 62.6326 |
| band11_reach_down_mhz |  | 56.7961 | 76.772 | 78.1746 | 51.4071 |
| band11_swing_v |  | 0.918146 | 1.10767 | 1.11345 | 0.69684 |
| band12_mhz_at_0v45 |  | 2274.94 | 2490.88 | 2495.3 | 2266.79 |
| band12_mhz_at_vhold |  | 2331.04 | 2566.48 | 2572.31 | 2317.47 |
| band12_mhz_at_1v25 |  | 2398.92 | 2636.84 | 2646.89 | 2379.09 |
| band12_gain_mhz_per_v |  | 160.457 | 195.384 | 202.697 | 140.159 |
| band12_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band12_reach_up_mhz |  | 67.8732 | 70.364 | 74.5886 | 61.6182 |
| band12_reach_down_mhz |  | 56.1048 | 75.6042 | 77.0071 | 50.6847 |
| band12_swing_v |  | 0.896106 | 1.09473 | 1.09995 | 0.680906 |
| band13_mhz_at_0v45 |  | 2261.07 | 2477.93 | 2482.45 | 2252.85 |
| band13_mhz_at_vhold |  | 2316.39 | 2552.39 | 2558.3 | 2302.72 |
| band13_mhz_at_1v25 |  | 2383.15 | 2621.72 | 2631.8 | 2363.25 |
| band13_gain_mhz_per_v |  | 158.094 | 192.524 | 199.643 | 137.824 |
| band13_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band13_reach_up_mhz |  | 66.7581 | 69.3376 | 73.4986 | 60.5301 |
| band13_reach_down_mhz |  | 55.3212 | 74.457 | 75.8519 | 49.872 |
| band13_swing_v |  | 0.879981 | 1.08554 | 1.09053 | 0.670058 |
| band14_mhz_at_0v45 |  | 2247.82 | 2465.2 | 2469.79 | 2239.57 |
| band14_mhz_at_vhold |  | 2302.42 | 2538.54 | 2544.51 | 2288.69 |
| band14_mhz_at_1v25 |  | 2368.15 | 2606.91 | 2616.99 | 2348.21 |
| band14_gain_mhz_per_v |  | 155.877 | 189.657 | 196.804 | 135.578 |
| band14_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band14_reach_up_mhz |  | 65.7281 | 68.3677 | 72.4786 | 59.5145 |
| band14_reach_down_mhz |  | 54.5997 | 73.3446 | 74.7248 | 49.1235 |
| band14_swing_v |  | 0.862223 | 1.07531 | 1.07917 | 0.657668 |
| band15_mhz_at_0v45 |  | 2234.32 | 2452.6 | 2457.26 | 2226.08 |
| band15_mhz_at_vhold |  | 2288.14 | 2524.84 | 2530.88 | 2274.42 |
| band15_mhz_at_1v25 |  | 2352.8 | 2592.22 | 2602.32 | 2332.89 |
| band15_gain_mhz_per_v |  | 153.573 | 186.805 | 193.929 | 133.339 |
| band15_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band15_reach_up_mhz |  | 64.6614 | 67.3814 | 71.4413 | 58.4696 |
| band15_reach_down_mhz |  | 53.8234 | 72.2369 | 73.6156 | 48.3452 |
| band15_swing_v |  | 0.847584 | 1.06665 | 1.07021 | 0.646837 |
| band16_mhz_at_0v45 |  | 2226.58 | 2441.48 | 2446.02 | 2218.34 |
| band16_mhz_at_vhold |  | 2280.01 | 2512.54 | 2518.47 | 2266.28 |
| band16_mhz_at_1v25 |  | 2344.12 | 2579.16 | 2589.07 | 2324.2 |
| band16_gain_mhz_per_v |  | 152.471 | 184.577 | 191.356 | 132.305 |
| band16_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band16_reach_up_mhz |  | 64.1092 | 66.6163 | 70.6016 | 57.9139 |
| band16_reach_down_mhz |  | 53.4273 | 71.0625 | 72.4458 | 47.943 |
| band16_swing_v |  | 0.827272 | 1.05047 | 1.05356 | 0.633758 |
| band17_mhz_at_0v45 |  | 2213.47 | 2429.28 | 2433.88 | 2205.22 |
| band17_mhz_at_vhold |  | 2266.12 | 2499.29 | 2505.27 | 2252.41 |
| band17_mhz_at_1v25 |  | 2329.19 | 2564.97 | 2574.89 | 2309.32 |
| band17_gain_mhz_per_v |  | 150.189 | 182.009 | 188.577 | 130.204 |
| band17_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band17_reach_up_mhz |  | 63.0712 | 65.6809 | 69.6124 | 56.9066 |
| band17_reach_down_mhz |  | 52.6521 | 70.0109 | 71.3984 | 47.1905 |
| band17_swing_v |  | 0.810704 | 1.04278 | 1.04458 | 0.623397 |
| band18_mhz_at_0v45 |  | 2200.92 | 2417.25 | 2421.88 | 2192.71 |
| band18_mhz_at_vhold |  | 2252.85 | 2486.25 | 2492.27 | 2239.2 |
| band18_mhz_at_1v25 |  | 2314.94 | 2551.05 | 2560.96 | 2295.17 |
| band18_gain_mhz_per_v |  | 148.068 | 179.44 | 186.01 | 128.271 |
| band18_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band18_reach_up_mhz |  | 62.0955 | 64.7965 | 68.692 | 55.9696 |
| band18_reach_down_mhz |  | 51.9283 | 69.0066 | 70.386 | 46.4848 |
| band18_swing_v |  | 0.792972 | 1.03193 | 1.03305 | 0.61181 |
| band19_mhz_at_0v45 |  | 2188.16 | 2405.35 | 2410.03 | 2180.01 |
| band19_mhz_at_vhold |  | 2239.33 | 2473.35 | 2479.41 | 2225.77 |
| band19_mhz_at_1v25 |  | 2300.41 | 2537.25 | 2547.16 | 2280.78 |
| band19_gain_mhz_per_v |  | 145.816 | 176.754 | 183.417 | 126.367 |
| band19_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band19_reach_up_mhz |  | 61.0789 | 63.896 | 67.7542 | 55.0116 |
| band19_reach_down_mhz |  | 51.1635 | 68.0037 | 69.3762 | 45.7553 |
| band19_swing_v |  | 0.777183 | 1.02417 | 1.02471 | 0.602068 |
| band20_mhz_at_0v45 |  | 2176.5 | 2393.75 | 2398.34 | 2168.41 |
| band20_mhz_at_vhold |  | 2226.97 | 2460.81 | 2466.76 | 2213.52 |
| band20_mhz_at_1v25 |  | 2287.14 | 2523.89 | 2533.65 | 2267.68 |
| band20_gain_mhz_per_v |  | 143.813 | 174.316 | 180.778 | 124.689 |
| band20_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band20_reach_up_mhz |  | 60.1691 | 63.0867 | 66.8925 | 54.1555 |
| band20_reach_down_mhz |  | 50.4661 | 67.0539 | 68.4215 | 45.1146 |
| band20_swing_v |  | 0.753156 | 1.01168 | 1.01137 | 0.589124 |
| band21_mhz_at_0v45 |  | 2164.19 | 2382.22 | 2386.84 | 2156.12 |
| band21_mhz_at_vhold |  | 2213.91 | 2448.31 | 2454.32 | 2200.54 |
| band21_mhz_at_1v25 |  | 2273.09 | 2510.55 | 2520.3 | 2253.79 |
| band21_gain_mhz_per_v |  | 141.607 | 172.095 | 178.132 | 122.868 |
| band21_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band21_reach_up_mhz |  | 59.1797 | 62.2407 | 65.9834 | 53.242 |
| band21_reach_down_mhz |  | 49.7184 | 66.089 | 67.4766 | 44.4226 |
| band21_swing_v |  | 0.737154 | 1.00364 | 1.00196 | 0.579862 |
| band22_mhz_at_0v45 |  | 2152.42 | 2370.85 | 2375.48 | 2144.4 |
| band22_mhz_at_vhold |  | 2201.43 | 2436.26 | 2442.26 | 2188.18 |
| band22_mhz_at_1v25 |  | 2259.68 | 2497.45 | 2507.18 | 2240.56 |
| band22_gain_mhz_per_v |  | 139.531 | 167.533 | 173.534 | 121.219 |
| band22_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band22_reach_up_mhz |  | 58.2455 | 61.1903 | 64.9214 | 52.3847 |
| band22_reach_down_mhz |  | 49.0185 | 65.4118 | 66.7744 | 43.7712 |
| band22_swing_v |  | 0.719292 | 0.993704 | 0.991361 | 0.570105 |
| band23_mhz_at_0v45 |  | 2140.44 | 2359.6 | 2364.26 | 2132.5 |
| band23_mhz_at_vhold |  | 2188.74 | 2424.08 | 2430.11 | 2175.61 |
| band23_mhz_at_1v25 |  | 2246.02 | 2484.46 | 2494.18 | 2227.12 |
| band23_gain_mhz_per_v |  | 137.369 | 167.829 | 171.218 | 119.495 |
| band23_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band23_reach_up_mhz |  | 57.284 | 60.383 | 64.0632 | 51.5143 |
| band23_reach_down_mhz |  | 48.2969 | 64.479 | 65.8573 | 43.1076 |
| band23_swing_v |  | 0.703824 | 0.985915 | 0.982911 | 0.561913 |
| band24_mhz_at_0v45 |  | 2131.51 | 2349.03 | 2353.54 | 2123.62 |
| band24_mhz_at_vhold |  | 2179.29 | 2412.69 | 2418.55 | 2166.25 |
| band24_mhz_at_1v25 |  | 2235.86 | 2472.41 | 2481.91 | 2217.14 |
| band24_gain_mhz_per_v |  | 135.727 | 165.79 | 171.512 | 118.464 |
| band24_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band24_reach_up_mhz |  | 56.5744 | 59.7184 | 63.3611 | 50.894 |
| band24_reach_down_mhz |  | 47.7712 | 63.6602 | 65.0057 | 42.6336 |
| band24_swing_v |  | 0.681595 | 0.972496 | 0.96805 | 0.552764 |
| band25_mhz_at_0v45 |  | 2119.93 | 2338.11 | 2342.64 | 2112.06 |
| band25_mhz_at_vhold |  | 2167 | 2400.87 | 2406.77 | 2154.05 |
| band25_mhz_at_1v25 |  | 2222.64 | 2459.83 | 2469.32 | 2204.12 |
| band25_gain_mhz_per_v |  | 133.599 | 163.584 | 169.221 | 116.811 |
| band25_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band25_reach_up_mhz |  | 55.6466 | 58.9575 | 62.5482 | 50.0637 |
| band25_reach_down_mhz |  | 47.07 | 62.7668 | 64.1357 | 41.9918 |
| band25_swing_v |  | 0.666698 | 0.965165 | 0.959059 | 0.544884 |
| band26_mhz_at_0v45 |  | 2108.83 | 2327.32 | 2331.85 | 2101.02 |
| band26_mhz_at_vhold |  | 2155.26 | 2389.26 | 2395.12 | 2142.42 |
| band26_mhz_at_1v25 |  | 2210.02 | 2447.47 | 2456.92 | 2191.7 |
| band26_gain_mhz_per_v |  | 131.573 | 161.44 | 166.942 | 115.415 |
| band26_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band26_reach_up_mhz |  | 54.7675 | 58.2066 | 61.7986 | 49.2821 |
| band26_reach_down_mhz |  | 46.4225 | 61.9403 | 63.274 | 41.3934 |
| band26_swing_v |  | 0.650081 | 0.955191 | 0.94765 | 0.536003 |
| band27_mhz_at_0v45 |  | 2097.56 | 2316.65 | 2321.18 | 2089.81 |
| band27_mhz_at_vhold |  | 2143.31 | 2377.74 | 2383.62 | 2130.6 |
| band27_mhz_at_1v25 |  | 2197.18 | 2435.47 | 2444.64 | 2179.09 |
| band27_gain_mhz_per_v |  | 129.477 | 159.229 | 164.726 | 113.811 |
| band27_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band27_reach_up_mhz |  | 53.8711 | 57.7271 | 61.0126 | 48.4887 |
| band27_reach_down_mhz |  | 45.7517 | 61.0843 | 62.4452 | 40.7865 |
| band27_swing_v |  | 0.635042 | 0.947682 | 0.939313 | 0.528813 |
| band28_mhz_at_0v45 |  | 2087.23 | 2306.24 | 2310.62 | 2079.54 |
| band28_mhz_at_vhold |  | 2132.38 | 2366.53 | 2372.24 | 2119.78 |
| band28_mhz_at_1v25 |  | 2185.43 | 2423.56 | 2432.8 | 2167.57 |
| band28_gain_mhz_per_v |  | 127.49 | 157.204 | 162.472 | 112.642 |
| band28_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band28_reach_up_mhz |  | 53.0513 | 57.0305 | 60.5577 | 47.7872 |
| band28_reach_down_mhz |  | 45.1491 | 60.2918 | 61.6207 | 40.2387 |
| band28_swing_v |  | 0.61434 | 0.936008 | 0.926106 | 0.520959 |
| band29_mhz_at_0v45 |  | 2076.34 | 2295.86 | 2300.25 | 2068.68 |
| band29_mhz_at_vhold |  | 2120.85 | 2355.35 | 2361.08 | 2108.32 |
| band29_mhz_at_1v25 |  | 2173.05 | 2411.69 | 2420.88 | 2155.36 |
| band29_gain_mhz_per_v |  | 125.479 | 155.212 | 160.321 | 111.251 |
| band29_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band29_reach_up_mhz |  | 52.1994 | 56.3414 | 59.8032 | 47.0384 |
| band29_reach_down_mhz |  | 44.5074 | 59.4862 | 60.8321 | 39.6449 |
| band29_swing_v |  | 0.600117 | 0.928829 | 0.91745 | 0.5141 |
| band30_mhz_at_0v45 |  | 2065.91 | 2285.64 | 2289.97 | 2058.3 |
| band30_mhz_at_vhold |  | 2109.82 | 2344.35 | 2350.02 | 2097.4 |
| band30_mhz_at_1v25 |  | 2161.21 | 2399.99 | 2409.13 | 2143.73 |
| band30_gain_mhz_per_v |  | 123.532 | 153.194 | 158.267 | 109.921 |
| band30_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band30_reach_up_mhz |  | 51.3885 | 55.6419 | 59.112 | 46.3348 |
| band30_reach_down_mhz |  | 43.9134 | 58.7126 | 60.0414 | 39.0967 |
| band30_swing_v |  | 0.584733 | 0.919671 | 0.906614 | 0.506199 |
| band31_mhz_at_0v45 |  | 2055.3 | 2275.5 | 2279.83 | 2047.74 |
| band31_mhz_at_vhold |  | 2098.6 | 2333.44 | 2339.11 | 2086.29 |
| band31_mhz_at_1v25 |  | 2149.17 | 2388.41 | 2397.49 | 2131.9 |
| band31_gain_mhz_per_v |  | 121.538 | 151.274 | 156.177 | 108.514 |
| band31_vctrl_cap_ff |  | 2593.01 | 2036.13 | 2177.01 | 2641.19 |
| band31_reach_up_mhz |  | 50.5724 | 54.9757 | 58.3872 | 45.6096 |
| band31_reach_down_mhz |  | 43.3023 | 57.9413 | 59.2732 | 38.5424 |
| band31_swing_v |  | 0.571261 | 0.912689 | 0.898323 | 0.500035 |
| lock_band |  | 7 | 25 | 26 | 6 |
| lock_band_gain_mhz_per_v |  | 172.25 | 163.584 | 166.942 | 155.299 |
| lock_band_step_mhz |  | 16.0321 | 11.8158 | 11.6518 | 16.2881 |
| lock_band_swing_v |  | 0.984046 | 0.965165 | 0.94765 | 0.759785 |
| vco_current_ma |  | 2.82689 | 4.31887 | 3.78477 | 2.37326 |
| drift_margin_mhz | band_drift, at least 0 | 27.3778 | 42.2115 | 32.0918 | 23.6956 |

### divider

| figure | row and limit | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|
| ratio_errors | divider_count, at most 0 | 0 | 0 | 0 | 0 |
| cycle_errors |  | 0 | 0 | 0 | 0 |
| output_delay_ps |  | 925.343 | 500.879 | 679.763 | 482.482 |
| divider_ma |  | 1.4773 | 3.02065 | 3.28861 | 1.48238 |
| divider_mw |  | 2.52618 | 5.16532 | 5.62353 | 2.8017 |
| word_lag_min_ns |  | 0.547433 | 0.527121 | 0.550819 | 0.519014 |
| word_lag_max_ns |  | 1.94142 | 1.80479 | 1.84418 | 1.80327 |
| count_16 |  | 16 | 16 | 16 | 16 |
| count_17 |  | 17 | 17 | 17 | 17 |
| count_18 |  | 18 | 18 | 18 | 18 |
| count_19 |  | 19 | 19 | 19 | 19 |
| count_20 |  | 20 | 20 | 20 | 20 |
| count_21 |  | 21 | 21 | 21 | 21 |
| count_22 |  | 22 | 22 | 22 | 22 |
| count_23 |  | 23 | 23 | 23 | 23 |
| count_24 |  | 24 | 24 | 24 | 24 |
| count_25 |  | 25 | 25 | 25 | 25 |
| count_26 |  | 26 | 26 | 26 | 26 |
| count_27 |  | 27 | 27 | 27 | 27 |
| count_28 |  | 28 | 28 | 28 | 28 |
| count_29 |  | 29 | 29 | 29 | 29 |
| count_30 |  | 30 | 30 | 30 | 30 |
| count_31 |  | 31 | 31 | 31 | 31 |
| count_alternating_mean |  | 24 | 24 | 24 | 24 |

### pump

| figure | row and limit | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|
| lock_band |  | 7 | 25 | 26 | 6 |
| lock_vctrl_v |  | 0.835968 | 0.844917 | 0.879522 | 0.813379 |
| kvco_mhz_per_v |  | 173.232 | 162.33 | 165.311 | 156.791 |
| bias_ua |  | 7.00192 | 14.7604 | 17.0885 | 6.55268 |
| vhold_v |  | 0.807042 | 0.80717 | 0.804952 | 0.894714 |
| r1_kohm |  | 10.3419 | 8.90578 | 8.36441 | 11.0092 |
| icp_up_ua |  | 87.325 | 101.541 | 108.067 | 90.8045 |
| icp_down_ua |  | 87.3343 | 101.072 | 108.108 | 90.8461 |
| mismatch_pct |  | -0.0105806 | 0.463544 | -0.0384873 | -0.0458022 |
| icp_r1_v |  | 0.903157 | 0.902212 | 0.904088 | 0.999913 |
| mismatch_0v45_pct |  | 0.123336 | 1.02984 | 0.408037 | 0.0933913 |
| mismatch_0v65_pct |  | 0.0352531 | 0.66494 | 0.0967404 | 0.0203744 |
| mismatch_0v85_pct |  | -0.0191681 | 0.417262 | -0.068177 | -0.0346614 |
| mismatch_1v05_pct |  | -0.0388963 | 0.271146 | -0.15417 | -0.0802657 |
| mismatch_1v25_pct |  | -0.0624083 | 0.0718493 | -0.494619 | -0.105858 |
| mismatch_worst_pct |  | 0.123336 | 1.02984 | -0.494619 | -0.105858 |
| up_pulse_ps |  | 240.612 | 161.042 | 208.585 | 137.493 |
| down_pulse_ps |  | 250.641 | 182.515 | 236.719 | 144.237 |
| gate_skew_ps |  | 3.38676 | 0.265367 | -2.33909 | -3.13775 |
| gate_skew_off_ps |  | -0.918649 | 8.45384 | 7.89714 | 9.32992 |
| static_phase_offset_ps |  | -17.3636 | 0.528431 | -2.48869 | -0.811312 |
| ripple_uv |  | 130.741 | 29.368 | 31.7766 | 10.1421 |
| ref_spur_dbc | ref_spur, at most -40 | -84.9404 | -98.4757 | -97.633 | -108.012 |

### output

| figure | row and limit | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|
| clock_errors | clock_out_count, at most 0 | 0 | 0 | 0 | 0 |
| swing_pct | clock_out_swing, at least 90 | 103.754 | 102.495 | 102.778 | 102.7 |
| clk_out_mhz |  | 1199.53 | 1196.15 | 1197.04 | 1195.23 |
| duty_pct |  | 49.6031 | 50.7267 | 50.8647 | 50.788 |
| output_ma |  | 1.73082 | 2.88665 | 2.57424 | 1.86522 |
| cmlbuf_ma |  | 0.98164 | 2.0378 | 1.7577 | 0.974405 |
| enable_glitches |  | 0 | 0 | 0 | 0 |
| enable_misses |  | 0 | 0 | 0 | 0 |
| vco_lock_ghz |  | 2.40133 | 2.39291 | 2.39426 | 2.39277 |
| clock_errors_lock |  | 0 | 0 | 0 | 0 |
| vco_high_ghz |  | 2.60898 | 2.82877 | 2.84089 | 2.57573 |
| clock_errors_high |  | 0 | 0 | 0 | 0 |
| vco_low_ghz |  | 2.05337 | 2.26987 | 2.27554 | 2.04348 |
| clock_errors_low |  | 0 | 0 | 0 | 0 |


## Blocks bench at the crossings

`make crossings-blocks` at commit f8e0eee, on the extracted divider with its word-delay fit, ran the blocks bench at fast_rc_high to its end, with a jitter of 0.302 ps (its tail share 0.121 ps) and a fractional spur of -50.1 dBc (model, estimates). At slow_cold, fast_hot and slow_rc_low the bench stopped in the divider's word-delay run, whose words reached the divider outside its window or were taken as other words, as the divider bench does there (section "Results on the extracted divider"). The run below is the one at commit 13be7e8.

`make crossings-blocks` runs the blocks bench (noise estimate, jitter by source, spurs, spread and cold start in the model fitted at that crossing) at the four crossings. It ran once at commit 13be7e8, schematic transistors with the extracted divider. Every figure is a model figure, and jitter is an estimate from simulated sensitivities and device noise.

| figure | slow_cold | fast_hot | slow_rc_low | fast_rc_high |
|---|---|---|---|---|
| jitter, 10 kHz to 20 MHz (ps rms) | stopped | 0.847 | 0.463 | 0.396 |
| share of the VCO's tail and bias noise (ps) | | 0.774 | 0.300 | 0.124 |
| share of the VCO's ISF path (ps) | | 0.107 | 0.085 | 0.100 |
| share of the pump (ps) | | 0.168 | 0.180 | 0.149 |
| share of R1 and R3 (ps) | | 0.197, 0.090 | 0.192, 0.088 | 0.158, 0.072 |
| share of the divider (ps) | | 0.150 | 0.164 | 0.262 |
| share of the buffers and the reference (ps) | | 0.077, 0.055 | 0.101, 0.055 | 0.089, 0.055 |
| largest fractional spur (dBc) | | -47.5 | -47.1 | -50.2 |
| spread (ppm) | | 4519 | 4518 | 4524 |
| cold start (us) | | 24.53 | 24.51 | 24.59 |

At slow_cold the bench stopped in its divider delay deck (the VCO at the lock band driving the extracted divider and the output path). The divider's first cell toggles, but the CML-to-CMOS shifter's output clk3 stays at 1.70 to 1.72 V, so div never rises. The shifter belongs to the divider's repairs, and the case stands in signoff/pending (crossings-blocks).
