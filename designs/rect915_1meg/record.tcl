# ============================================================================
# record.tcl   sizing record of rect915_1meg
# ============================================================================
# Written by tandem-sizer record from the tables in designs/rect915_1meg.
# Read as data. Compensation in V, PCE in % (delivered form), power in
# dBm, node voltages in V, currents in A, area in um2. A window edge, band
# edge or peak marked end lies on the end of its grid or sweep.

study tt       vcomp         0.15
study tt       vcomp_band    0 0.09701 low_end
study tt       vcomp1        0.3901
study tt       vcomp1_band   0.1901 0.3316 low_end
study tt       peak_pct      72.9
study tt       peak_dbm      -4
study tt       window_db     31.15
study tt       window_dbm    -33.15 -2 high_end

study ss_cold  vcomp         0.3875
study ss_cold  vcomp_band    0 0.3666 low_end
study ss_cold  vcomp1        0.4864
study ss_cold  vcomp1_band   0.2614 0.4421 low_end
study ss_cold  peak_pct      75.94
study ss_cold  peak_dbm      -4
study ss_cold  window_db     28.98
study ss_cold  window_dbm    -30.98 -2 high_end

study ff_hot   vcomp         0
study ff_hot   vcomp_band    0 0.02195 low_end
study ff_hot   vcomp1        0.3413
study ff_hot   vcomp1_band   0.1913 0.2701 low_end
study ff_hot   peak_pct      66.77
study ff_hot   peak_dbm      -5
study ff_hot   window_db     31.61
study ff_hot   window_dbm    -33.61 -2 high_end

chain pmos_units             16
chain pmos_l                 0.5
chain nmos_units             2
chain mim_units              8
chain area_um2               9229
chain window_db_sweep        32.85
chain peak_pct_sweep         79.45
chain runner_up              20 0.5 1 8
chain window_dbm_tt          -34.85 -2 high_end
chain peak_tt                79.45 -6
chain sensitivity_dbm_tt     -25.76
chain window_dbm_ss_cold     -32.32 -2 high_end
chain peak_ss_cold           80.1 -5
chain sensitivity_dbm_ss_cold -25.29
chain window_dbm_ff_hot      -33.49 -2 high_end
chain peak_ff_hot            72.44 -6
chain sensitivity_dbm_ff_hot -25.44

nodes ff_hot   -34  0.02842 0.05857 0.08796 0.1173 0.1467 0.176 0.2054 0.2366 14.07
nodes ff_hot   -33  0.03378 0.06977 0.1049 0.1399 0.175 0.2101 0.2452 0.2824 15.88
nodes ff_hot   -32  0.04011 0.08286 0.1246 0.1663 0.208 0.2497 0.2914 0.3355 17.82
nodes ff_hot   -31  0.04775 0.0985 0.1481 0.1977 0.2473 0.2969 0.3465 0.3987 20.02
nodes ff_hot   -30  0.05663 0.1166 0.1753 0.234 0.2927 0.3514 0.4101 0.4718 22.26
nodes ff_hot   -29  0.06743 0.1386 0.2083 0.2779 0.3476 0.4173 0.487 0.5601 24.9
nodes ff_hot   -28  0.08036 0.1647 0.2474 0.3301 0.4127 0.4954 0.5781 0.6646 27.87
nodes ff_hot   -27  0.09558 0.1953 0.2929 0.3907 0.4884 0.5863 0.684 0.786 31
nodes ff_hot   -26  0.1118 0.2279 0.3418 0.4558 0.5697 0.6837 0.7976 0.9164 33.43
nodes ff_hot   -25  0.1305 0.2652 0.3976 0.5301 0.6625 0.7949 0.9273 1.065 35.87
nodes ff_hot   -24  0.152 0.3081 0.4617 0.6153 0.7689 0.9225 1.076 1.236 38.36
nodes ff_hot   -23  0.1767 0.3574 0.5353 0.7132 0.8911 1.069 1.247 1.431 40.88
nodes ff_hot   -22  0.2046 0.4129 0.6181 0.8234 1.029 1.234 1.439 1.652 43.23
nodes ff_hot   -21  0.2384 0.4803 0.7187 0.9572 1.196 1.434 1.673 1.919 46.38
nodes ff_hot   -20  0.2772 0.5574 0.8339 1.11 1.387 1.663 1.94 2.225 49.54
nodes ff_hot   -19  0.3203 0.6432 0.962 1.281 1.6 1.918 2.237 2.566 52.29
nodes ff_hot   -18  0.3659 0.7339 1.097 1.461 1.825 2.188 2.552 2.926 54.03
nodes ff_hot   -17  0.4186 0.839 1.254 1.67 2.085 2.501 2.916 3.343 55.99
nodes ff_hot   -16  0.4784 0.9581 1.432 1.907 2.381 2.856 3.33 3.818 58.02
nodes ff_hot   -15  0.5463 1.093 1.635 2.176 2.717 3.259 3.8 4.355 59.99
nodes ff_hot   -14  0.6226 1.246 1.862 2.479 3.096 3.713 4.33 4.962 61.85
nodes ff_hot   -13  0.7094 1.419 2.121 2.824 3.527 4.229 4.932 5.651 63.72
nodes ff_hot   -12  0.8071 1.614 2.413 3.213 4.012 4.812 5.612 6.43 65.52
nodes ff_hot   -11  0.9168 1.833 2.742 3.65 4.559 5.467 6.376 7.304 67.17
nodes ff_hot   -10  1.04 2.079 3.11 4.141 5.172 6.204 7.235 8.287 68.68
nodes ff_hot   -9   1.177 2.354 3.522 4.69 5.857 7.025 8.193 9.385 69.96
nodes ff_hot   -8   1.33 2.661 3.983 5.305 6.626 7.948 9.27 10.62 71.13
nodes ff_hot   -7   1.5 3.003 4.496 5.989 7.482 8.975 10.47 11.99 72.04
nodes ff_hot   -6   1.683 3.374 5.055 6.736 8.417 10.1 11.78 13.49 72.44
nodes ff_hot   -5   1.874 3.768 5.65 7.533 9.415 11.3 13.18 15.1 72.08
nodes ff_hot   -4   2.065 4.171 6.265 8.359 10.45 12.55 14.64 16.77 70.65
nodes ff_hot   -3   2.25 4.572 6.883 9.193 11.5 13.81 16.12 18.47 68.11
nodes ff_hot   -2   2.425 4.968 7.498 10.03 12.56 15.09 17.62 20.19 64.6
nodes tt       -35  0.06736 0.1176 0.1668 0.2159 0.265 0.3142 0.2638 0.2159 14.72
nodes tt       -34  0.07336 0.129 0.1835 0.2379 0.2924 0.3469 0.3008 0.2574 16.64
nodes tt       -33  0.08058 0.1428 0.2038 0.2647 0.3256 0.3866 0.346 0.3083 18.97
nodes tt       -32  0.08859 0.1582 0.2265 0.2948 0.3631 0.4314 0.3973 0.3664 21.26
nodes tt       -31  0.09762 0.1757 0.2522 0.3288 0.4054 0.482 0.4555 0.4323 23.51
nodes tt       -30  0.108 0.1958 0.2819 0.3681 0.4542 0.5404 0.5227 0.5087 25.88
nodes tt       -29  0.1202 0.2195 0.3169 0.4143 0.5118 0.6093 0.6022 0.5993 28.52
nodes tt       -28  0.1344 0.2473 0.3581 0.4688 0.5796 0.6904 0.696 0.7061 31.48
nodes tt       -27  0.1502 0.2783 0.4041 0.5299 0.6557 0.7816 0.8018 0.8268 34.27
nodes tt       -26  0.1675 0.3122 0.4547 0.5975 0.7403 0.8832 0.9204 0.9636 36.98
nodes tt       -25  0.1879 0.3523 0.5141 0.676 0.8379 0.9998 1.055 1.117 39.45
nodes tt       -24  0.2118 0.3994 0.5841 0.7688 0.9534 1.138 1.216 1.299 42.4
nodes tt       -23  0.2384 0.4519 0.6623 0.8726 1.083 1.293 1.396 1.505 45.18
nodes tt       -22  0.268 0.5104 0.7496 0.9887 1.228 1.467 1.598 1.737 47.83
nodes tt       -21  0.3014 0.5767 0.8484 1.12 1.392 1.664 1.827 1.999 50.32
nodes tt       -20  0.3409 0.6552 0.9655 1.276 1.586 1.897 2.099 2.31 53.35
nodes tt       -19  0.3858 0.7444 1.099 1.453 1.808 2.162 2.408 2.663 56.34
nodes tt       -18  0.4353 0.8429 1.246 1.649 2.053 2.456 2.75 3.055 58.88
nodes tt       -17  0.4905 0.9529 1.411 1.868 2.326 2.783 3.132 3.492 61.08
nodes tt       -16  0.5528 1.077 1.597 2.116 2.636 3.155 3.565 3.987 63.3
nodes tt       -15  0.6233 1.218 1.808 2.397 2.987 3.576 4.056 4.549 65.44
nodes tt       -14  0.7035 1.379 2.048 2.717 3.387 4.056 4.615 5.189 67.64
nodes tt       -13  0.7938 1.56 2.319 3.078 3.837 4.597 5.246 5.911 69.72
nodes tt       -12  0.8952 1.763 2.623 3.484 4.345 5.205 5.956 6.723 71.64
nodes tt       -11  1.009 1.991 2.966 3.94 4.915 5.889 6.753 7.636 73.43
nodes tt       -10  1.137 2.247 3.35 4.453 5.556 6.658 7.651 8.663 75.04
nodes tt       -9   1.28 2.534 3.781 5.027 6.273 7.52 8.655 9.812 76.48
nodes tt       -8   1.44 2.856 4.264 5.672 7.079 8.487 9.783 11.1 77.8
nodes tt       -7   1.617 3.214 4.801 6.389 7.977 9.564 11.04 12.54 78.83
nodes tt       -6   1.81 3.606 5.392 7.179 8.965 10.75 12.42 14.13 79.45
nodes tt       -5   2.017 4.03 6.032 8.035 10.04 12.04 13.93 15.85 79.43
nodes tt       -4   2.232 4.475 6.707 8.94 11.17 13.4 15.52 17.68 78.48
nodes tt       -3   2.448 4.933 7.407 9.88 12.35 14.83 17.19 19.58 76.51
nodes tt       -2   2.661 5.396 8.118 10.84 13.56 16.28 18.89 21.54 73.51
nodes ss_cold  -33  0.1319 0.2275 0.3216 0.4157 0.5098 0.6042 0.4307 0.2603 13.52
nodes ss_cold  -32  0.1399 0.2423 0.343 0.4437 0.5445 0.6454 0.4784 0.3146 15.69
nodes ss_cold  -31  0.149 0.2591 0.3675 0.476 0.5844 0.693 0.5336 0.3777 17.97
nodes ss_cold  -30  0.1597 0.2794 0.3973 0.5152 0.6331 0.7512 0.6014 0.4552 20.72
nodes ss_cold  -29  0.1713 0.3015 0.4297 0.5579 0.6862 0.8146 0.6751 0.5396 23.13
nodes ss_cold  -28  0.1847 0.3274 0.4679 0.6085 0.7491 0.8897 0.7627 0.6399 25.85
nodes ss_cold  -27  0.2002 0.3573 0.5122 0.6671 0.822 0.977 0.8643 0.7564 28.67
nodes ss_cold  -26  0.2173 0.3907 0.5617 0.7328 0.9038 1.075 0.9786 0.8872 31.3
nodes ss_cold  -25  0.238 0.4313 0.622 0.8128 1.003 1.194 1.118 1.047 34.65
nodes ss_cold  -24  0.2605 0.4756 0.6879 0.9003 1.113 1.325 1.271 1.222 37.48
nodes ss_cold  -23  0.2863 0.5266 0.7639 1.001 1.239 1.476 1.447 1.424 40.47
nodes ss_cold  -22  0.316 0.5855 0.8518 1.118 1.385 1.651 1.651 1.659 43.61
nodes ss_cold  -21  0.3503 0.6538 0.9538 1.254 1.554 1.854 1.889 1.931 46.97
nodes ss_cold  -20  0.3889 0.7306 1.069 1.407 1.745 2.083 2.157 2.239 50.12
nodes ss_cold  -19  0.4326 0.8178 1.199 1.581 1.962 2.343 2.461 2.588 53.18
nodes ss_cold  -18  0.4819 0.9165 1.347 1.777 2.208 2.638 2.806 2.983 56.12
nodes ss_cold  -17  0.5367 1.026 1.511 1.997 2.482 2.967 3.191 3.425 58.79
nodes ss_cold  -16  0.5987 1.151 1.698 2.245 2.792 3.339 3.627 3.926 61.41
nodes ss_cold  -15  0.6692 1.292 1.91 2.528 3.146 3.763 4.124 4.496 63.97
nodes ss_cold  -14  0.7483 1.451 2.148 2.846 3.543 4.24 4.682 5.136 66.27
nodes ss_cold  -13  0.8377 1.631 2.418 3.205 3.993 4.779 5.313 5.861 68.39
nodes ss_cold  -12  0.9382 1.833 2.721 3.61 4.498 5.386 6.025 6.677 70.67
nodes ss_cold  -11  1.052 2.062 3.066 4.069 5.073 6.076 6.832 7.605 72.8
nodes ss_cold  -10  1.18 2.32 3.453 4.586 5.719 6.852 7.741 8.648 74.82
nodes ss_cold  -9   1.323 2.608 3.885 5.162 6.44 7.717 8.755 9.812 76.48
nodes ss_cold  -8   1.482 2.929 4.369 5.808 7.247 8.686 9.891 11.12 77.97
nodes ss_cold  -7   1.659 3.287 4.907 6.527 8.146 9.766 11.16 12.57 79.2
nodes ss_cold  -6   1.853 3.681 5.5 7.319 9.138 10.96 12.55 14.17 79.99
nodes ss_cold  -5   2.06 4.105 6.141 8.177 10.21 12.25 14.07 15.92 80.1
nodes ss_cold  -4   2.276 4.554 6.822 9.09 11.36 13.63 15.69 17.77 79.35
nodes ss_cold  -3   2.494 5.015 7.525 10.04 12.55 15.06 17.37 19.7 77.47
nodes ss_cold  -2   2.71 5.48 8.239 11 13.76 16.52 19.08 21.68 74.49

limiter levels                   3
limiter units                    2
limiter bounds_v_tt              1.245 5.608
limiter onset_v_tt               2.941
limiter current_1v_a_tt          1.186e-12
limiter held_v_sink_a_tt         3.806 6.6e-05
limiter stress_unlimited_tt      15.85 4.456 xchain.xm1_1.xm1 0/n1 13.97 xchain.xc7_1.xc1 n7/rf
limiter stress_tt                3.6 1.419 xchain.xm2_1.xm1 n2/n1 3.249 xchain.xc7_1.xc1 n7/rf
limiter window_dbm_tt            -34.86 -11.79
limiter peak_tt                  51.63 -20
limiter sensitivity_dbm_tt       -25.76
limiter t90_us_timepoints_tt     0.6068 16665
limiter bounds_v_ss_cold         1.668 5.482
limiter onset_v_ss_cold          3.388
limiter current_1v_a_ss_cold     6.867e-13
limiter held_v_sink_a_ss_cold    4.092 6.189e-05
limiter stress_unlimited_ss_cold 15.92 4.496 xchain.xm1_1.xm1 0/n1 14.1 xchain.xc7_1.xc1 n7/rf
limiter stress_ss_cold           3.92 1.497 xchain.xm1_1.xm1 0/n1 3.582 xchain.xc7_1.xc1 n7/rf
limiter window_dbm_ss_cold       -32.32 -10.69
limiter peak_ss_cold             53.48 -18
limiter sensitivity_dbm_ss_cold  -25.29
limiter t90_us_timepoints_ss_cold 0.2035 5596
limiter bounds_v_ff_hot          1.458 5.705
limiter onset_v_ff_hot           2.528
limiter current_1v_a_ff_hot      8.649e-11
limiter held_v_sink_a_ff_hot     3.501 6.511e-05
limiter stress_unlimited_ff_hot  15.1 4.2 xchain.xm8_1.xm1 out/n7 13.22 xchain.xc7_1.xc1 n7/rf
limiter stress_ff_hot            3.324 1.316 xchain.xm8_1.xm1 out/n7 2.921 xchain.xc7_1.xc1 n7/rf
limiter window_dbm_ff_hot        -33.49 -12.96
limiter peak_ff_hot              44.29 -21
limiter sensitivity_dbm_ff_hot   -25.44
limiter t90_us_timepoints_ff_hot 0.6035 16575

currents tt       pmos_forward_50m   1.756e-07
currents tt       pmos_forward_100m  9.649e-07
currents tt       pmos_blocking_1v   1.738e-07
currents tt       nmos_forward_50m   3.359e-07
currents tt       nmos_forward_100m  1.563e-06
currents tt       nmos_blocking_1v   1.402e-07
currents ss_cold  pmos_forward_50m   1.142e-07
currents ss_cold  pmos_forward_100m  7.582e-07
currents ss_cold  pmos_blocking_1v   9.126e-08
currents ss_cold  nmos_forward_50m   4.351e-07
currents ss_cold  nmos_forward_100m  2.512e-06
currents ss_cold  nmos_blocking_1v   1.356e-07
currents ff_hot   pmos_forward_50m   7.693e-07
currents ff_hot   pmos_forward_100m  3.301e-06
currents ff_hot   pmos_blocking_1v   9.796e-07
currents ff_hot   nmos_forward_50m   5.968e-07
currents ff_hot   nmos_forward_100m  2.293e-06
currents ff_hot   nmos_blocking_1v   3.215e-07
