# ============================================================================
# record.tcl   sizing record of rect915_1meg
# ============================================================================
# Written by tandem-sizer record from the tables in designs/rect915_1meg.
# Read as data. Compensation in V, PCE in % (delivered form), power in
# dBm, node voltages in V, currents in A, area in um2. A window edge, band
# edge or peak marked end lies on the end of its grid or sweep. A limited
# line holds n1 to n7, out and the drive amplitude, in V, and those at
# -12.5 dBm are interpolated in dB from -13 and -12 dBm.
# The divider lines come from the device fit and the divider sizing.

study tt       vcomp         0.15
study tt       vcomp_band    0.07373 0.2271
study tt       vcomp1        0.3901
study tt       vcomp1_band   0.1901 0.5147 low_end
study tt       peak_pct      44.95
study tt       peak_dbm      -19
study tt       window_db     21.19
study tt       window_dbm    -33.17 -11.97

study ss_cold  vcomp         0.4
study ss_cold  vcomp_band    0.3299 0.4652
study ss_cold  vcomp1        0.4739
study ss_cold  vcomp1_band   0.2739 0.5856 low_end
study ss_cold  peak_pct      48.32
study ss_cold  peak_dbm      -18
study ss_cold  window_db     20.18
study ss_cold  window_dbm    -30.98 -10.8

study ff_hot   vcomp         0
study ff_hot   vcomp_band    0 0.02993 low_end
study ff_hot   vcomp1        0.3288
study ff_hot   vcomp1_band   0.1913 0.4542 low_end
study ff_hot   peak_pct      40.6
study ff_hot   peak_dbm      -21
study ff_hot   window_db     20.44
study ff_hot   window_dbm    -33.63 -13.19

chain pmos_units             16
chain pmos_l                 0.5
chain nmos_units             1
chain mim_units              8
chain area_um2               9223
chain window_db_sweep        23.05
chain peak_pct_sweep         51.33
chain runner_up              16 0.5 2 8
chain window_dbm_tt          -34.85 -2 high_end
chain peak_tt                80.25 -4
chain sensitivity_dbm_tt     -25.74
chain window_dbm_ss_cold     -32.29 -2 high_end
chain peak_ss_cold           81.85 -4
chain sensitivity_dbm_ss_cold -25.27
chain window_dbm_ff_hot      -33.09 -2 high_end
chain peak_ff_hot            73.3 -5
chain sensitivity_dbm_ff_hot -25.38

nodes ff_hot   -34  0.005995 0.03856 0.07025 0.1019 0.1336 0.1653 0.1969 0.2305 13.35
nodes ff_hot   -33  0.009662 0.04827 0.08584 0.1234 0.161 0.1986 0.2362 0.2759 15.16
nodes ff_hot   -32  0.01453 0.06008 0.1045 0.1488 0.1933 0.2376 0.282 0.3289 17.12
nodes ff_hot   -31  0.0208 0.0745 0.1269 0.1793 0.2318 0.2842 0.3366 0.3917 19.32
nodes ff_hot   -30  0.02833 0.09146 0.1531 0.2148 0.2765 0.3382 0.3999 0.4646 21.59
nodes ff_hot   -29  0.03806 0.1129 0.186 0.2592 0.3323 0.4055 0.4786 0.5552 24.48
nodes ff_hot   -28  0.04973 0.1379 0.2242 0.3105 0.3969 0.4832 0.5695 0.6598 27.47
nodes ff_hot   -27  0.0634 0.1667 0.2676 0.3687 0.4699 0.571 0.6721 0.7777 30.32
nodes ff_hot   -26  0.07837 0.1981 0.3153 0.4327 0.5501 0.6675 0.7848 0.9071 32.76
nodes ff_hot   -25  0.09617 0.2351 0.3707 0.5067 0.6428 0.779 0.915 1.057 35.27
nodes ff_hot   -24  0.1161 0.2764 0.4333 0.5905 0.7478 0.9051 1.062 1.226 37.72
nodes ff_hot   -23  0.1393 0.3242 0.506 0.6878 0.8696 1.051 1.233 1.422 40.33
nodes ff_hot   -22  0.1657 0.3784 0.5876 0.7969 1.006 1.216 1.425 1.641 42.7
nodes ff_hot   -21  0.1983 0.4452 0.6884 0.9316 1.175 1.418 1.661 1.912 46.06
nodes ff_hot   -20  0.2351 0.5203 0.8016 1.083 1.364 1.645 1.927 2.217 49.14
nodes ff_hot   -19  0.2756 0.603 0.9261 1.249 1.572 1.895 2.218 2.551 51.7
nodes ff_hot   -18  0.3192 0.6921 1.06 1.428 1.796 2.165 2.533 2.912 53.49
nodes ff_hot   -17  0.3699 0.7954 1.216 1.636 2.056 2.477 2.897 3.329 55.54
nodes ff_hot   -16  0.4273 0.9125 1.392 1.872 2.351 2.831 3.31 3.803 57.58
nodes ff_hot   -15  0.4925 1.045 1.592 2.139 2.686 3.233 3.78 4.341 59.59
nodes ff_hot   -14  0.5658 1.195 1.818 2.44 3.063 3.686 4.308 4.946 61.46
nodes ff_hot   -13  0.6492 1.365 2.074 2.783 3.492 4.201 4.909 5.635 63.35
nodes ff_hot   -12  0.7431 1.557 2.363 3.169 3.975 4.781 5.587 6.411 65.15
nodes ff_hot   -11  0.8486 1.772 2.688 3.603 4.518 5.434 6.349 7.285 66.81
nodes ff_hot   -10  0.9669 2.014 3.052 4.09 5.129 6.167 7.205 8.265 68.31
nodes ff_hot   -9   1.099 2.284 3.46 4.636 5.812 6.987 8.163 9.362 69.63
nodes ff_hot   -8   1.248 2.589 3.919 5.25 6.581 7.911 9.242 10.6 70.88
nodes ff_hot   -7   1.415 2.93 4.434 5.939 7.443 8.948 10.45 11.98 71.99
nodes ff_hot   -6   1.598 3.308 5.005 6.703 8.401 10.1 11.8 13.53 72.83
nodes ff_hot   -5   1.798 3.722 5.633 7.545 9.457 11.37 13.28 15.22 73.3
nodes ff_hot   -4   2.009 4.166 6.311 8.455 10.6 12.74 14.89 17.07 73.18
nodes ff_hot   -3   2.226 4.635 7.03 9.425 11.82 14.21 16.61 19.04 72.35
nodes ff_hot   -2   2.44 5.114 7.773 10.43 13.09 15.75 18.41 21.11 70.62
nodes tt       -35  0.0503 0.103 0.1545 0.206 0.2575 0.3091 0.2611 0.2158 14.72
nodes tt       -34  0.05555 0.1139 0.1708 0.2278 0.2847 0.3417 0.2982 0.2574 16.62
nodes tt       -33  0.06192 0.1269 0.1904 0.2539 0.3174 0.3809 0.3429 0.3079 18.94
nodes tt       -32  0.06924 0.1418 0.2127 0.2836 0.3546 0.4256 0.3942 0.3659 21.2
nodes tt       -31  0.0774 0.1583 0.2375 0.3167 0.3959 0.4752 0.4513 0.4308 23.36
nodes tt       -30  0.08683 0.1775 0.2662 0.3549 0.4436 0.5323 0.5174 0.5064 25.65
nodes tt       -29  0.09852 0.201 0.3015 0.4019 0.5024 0.6029 0.5989 0.5987 28.47
nodes tt       -28  0.1117 0.2276 0.3413 0.455 0.5687 0.6824 0.6911 0.7043 31.3
nodes tt       -27  0.1267 0.2579 0.3867 0.5156 0.6444 0.7733 0.7965 0.8245 34.07
nodes tt       -26  0.1434 0.2917 0.4374 0.5831 0.7288 0.8745 0.9142 0.9591 36.62
nodes tt       -25  0.1626 0.3306 0.4957 0.6609 0.826 0.9912 1.05 1.114 39.22
nodes tt       -24  0.1849 0.3757 0.5634 0.7512 0.939 1.127 1.208 1.295 42.15
nodes tt       -23  0.2101 0.4268 0.6402 0.8536 1.067 1.28 1.387 1.5 44.87
nodes tt       -22  0.2383 0.484 0.7263 0.9685 1.211 1.453 1.587 1.729 47.35
nodes tt       -21  0.2702 0.5489 0.8237 1.099 1.373 1.648 1.815 1.99 49.85
nodes tt       -20  0.3083 0.6264 0.9404 1.254 1.568 1.882 2.088 2.303 53.04
nodes tt       -19  0.3512 0.7138 1.072 1.43 1.788 2.146 2.396 2.655 55.98
nodes tt       -18  0.3985 0.8101 1.217 1.624 2.031 2.437 2.735 3.043 58.39
nodes tt       -17  0.4515 0.9184 1.38 1.842 2.303 2.765 3.118 3.481 60.74
nodes tt       -16  0.5114 1.041 1.564 2.088 2.611 3.135 3.549 3.976 62.94
nodes tt       -15  0.5792 1.179 1.773 2.367 2.961 3.555 4.039 4.537 65.08
nodes tt       -14  0.6564 1.337 2.011 2.685 3.359 4.033 4.597 5.176 67.29
nodes tt       -13  0.7432 1.514 2.279 3.043 3.807 4.571 5.226 5.896 69.36
nodes tt       -12  0.8408 1.714 2.58 3.446 4.311 5.177 5.933 6.706 71.26
nodes tt       -11  0.9505 1.938 2.919 3.899 4.879 5.859 6.729 7.617 73.04
nodes tt       -10  1.074 2.191 3.3 4.409 5.517 6.626 7.624 8.643 74.7
nodes tt       -9   1.212 2.474 3.727 4.98 6.233 7.485 8.628 9.792 76.16
nodes tt       -8   1.367 2.792 4.208 5.623 7.039 8.454 9.758 11.09 77.56
nodes tt       -7   1.54 3.148 4.745 6.342 7.94 9.537 11.02 12.53 78.74
nodes tt       -6   1.732 3.543 5.343 7.143 8.943 10.74 12.43 14.15 79.68
nodes tt       -5   1.942 3.978 6.002 8.027 10.05 12.08 13.99 15.93 80.24
nodes tt       -4   2.167 4.449 6.719 8.988 11.26 13.53 15.69 17.87 80.25
nodes tt       -3   2.403 4.951 7.486 10.02 12.56 15.09 17.51 19.97 79.58
nodes tt       -2   2.643 5.474 8.291 11.11 13.93 16.74 19.45 22.19 78.03
nodes ss_cold  -33  0.1034 0.2057 0.3057 0.4058 0.5057 0.606 0.431 0.2592 13.4
nodes ss_cold  -32  0.1105 0.2198 0.3267 0.4336 0.5405 0.6477 0.4793 0.3142 15.64
nodes ss_cold  -31  0.1188 0.2354 0.3501 0.4647 0.5794 0.6942 0.5333 0.3759 17.79
nodes ss_cold  -30  0.1286 0.2547 0.3789 0.5031 0.6273 0.7517 0.6003 0.4526 20.49
nodes ss_cold  -29  0.1393 0.2761 0.4109 0.5457 0.6805 0.8154 0.6744 0.5374 22.94
nodes ss_cold  -28  0.1518 0.3012 0.4484 0.5956 0.7428 0.8902 0.7615 0.6372 25.62
nodes ss_cold  -27  0.1663 0.3305 0.4922 0.654 0.8158 0.9776 0.8635 0.754 28.48
nodes ss_cold  -26  0.1824 0.363 0.5411 0.7192 0.8972 1.075 0.9777 0.8851 31.2
nodes ss_cold  -25  0.2016 0.4019 0.5996 0.7973 0.995 1.193 1.116 1.043 34.44
nodes ss_cold  -24  0.2232 0.4459 0.6657 0.8856 1.105 1.325 1.27 1.221 37.46
nodes ss_cold  -23  0.2479 0.4959 0.7408 0.9857 1.231 1.475 1.446 1.422 40.34
nodes ss_cold  -22  0.277 0.555 0.8296 1.104 1.379 1.653 1.654 1.66 43.69
nodes ss_cold  -21  0.3098 0.6218 0.9303 1.239 1.547 1.856 1.891 1.933 47.04
nodes ss_cold  -20  0.3463 0.6964 1.043 1.389 1.735 2.081 2.155 2.236 50.01
nodes ss_cold  -19  0.3878 0.7813 1.171 1.56 1.949 2.338 2.456 2.581 52.92
nodes ss_cold  -18  0.4352 0.8783 1.317 1.755 2.194 2.632 2.8 2.976 55.87
nodes ss_cold  -17  0.4879 0.986 1.479 1.973 2.466 2.959 3.183 3.417 58.5
nodes ss_cold  -16  0.5475 1.108 1.664 2.219 2.775 3.33 3.617 3.915 61.09
nodes ss_cold  -15  0.6154 1.247 1.874 2.5 3.127 3.753 4.113 4.484 63.57
nodes ss_cold  -14  0.6917 1.404 2.11 2.816 3.522 4.228 4.67 5.124 65.95
nodes ss_cold  -13  0.7777 1.58 2.376 3.172 3.969 4.764 5.298 5.846 68.18
nodes ss_cold  -12  0.8746 1.779 2.676 3.574 4.471 5.368 6.006 6.659 70.31
nodes ss_cold  -11  0.9845 2.004 3.017 4.029 5.042 6.054 6.811 7.583 72.39
nodes ss_cold  -10  1.108 2.258 3.401 4.543 5.685 6.827 7.717 8.624 74.38
nodes ss_cold  -9   1.247 2.542 3.829 5.116 6.404 7.69 8.73 9.788 76.09
nodes ss_cold  -8   1.402 2.86 4.31 5.76 7.21 8.66 9.867 11.09 77.66
nodes ss_cold  -7   1.576 3.218 4.85 6.483 8.116 9.748 11.14 12.56 79.08
nodes ss_cold  -6   1.77 3.617 5.455 7.292 9.13 10.97 12.57 14.2 80.31
nodes ss_cold  -5   1.985 4.061 6.127 8.193 10.26 12.32 14.17 16.03 81.29
nodes ss_cold  -4   2.22 4.549 6.867 9.185 11.5 13.82 15.92 18.05 81.85
nodes ss_cold  -3   2.474 5.078 7.67 10.26 12.85 15.45 17.83 20.25 81.79
nodes ss_cold  -2   2.745 5.643 8.529 11.41 14.3 17.19 19.87 22.59 80.89

limiter levels                   3
limiter units                    2
limiter bounds_v_tt              1.24 5.608
limiter onset_v_tt               2.941
limiter current_1v_a_tt          1.186e-12
limiter held_v_sink_a_tt         3.806 6.599e-05
limiter stress_unlimited_tt      15.85 4.456 xchain.xm1_1.xm1 0/n1 13.97 xchain.xc7_1.xc1 n7/rf
limiter stress_tt                3.6 1.419 xchain.xm2_1.xm1 n2/n1 3.249 xchain.xc7_1.xc1 n7/rf
limiter window_dbm_tt            -34.88 -11.79
limiter peak_tt                  51.63 -20
limiter sensitivity_dbm_tt       -25.76
limiter t90_us_timepoints_tt     0.6068 16665
limiter bounds_v_ss_cold         1.663 5.477
limiter onset_v_ss_cold          3.388
limiter current_1v_a_ss_cold     6.867e-13
limiter held_v_sink_a_ss_cold    4.096 6.234e-05
limiter stress_unlimited_ss_cold 15.98 4.497 xchain.xm1_1.xm1 0/n1 14.16 xchain.xc7_1.xc1 n7/rf
limiter stress_ss_cold           3.921 1.492 xchain.xm2_1.xm1 n2/n1 3.588 xchain.xc7_1.xc1 n7/rf
limiter window_dbm_ss_cold       -32.3 -10.69
limiter peak_ss_cold             53.53 -18
limiter sensitivity_dbm_ss_cold  -25.29
limiter t90_us_timepoints_ss_cold 0.2035 5595
limiter bounds_v_ff_hot          1.458 5.705
limiter onset_v_ff_hot           2.528
limiter current_1v_a_ff_hot      8.649e-11
limiter held_v_sink_a_ff_hot     3.501 6.51e-05
limiter stress_unlimited_ff_hot  15.1 4.2 xchain.xm8_1.xm1 out/n7 13.22 xchain.xc7_1.xc1 n7/rf
limiter stress_ff_hot            3.324 1.316 xchain.xm8_1.xm1 out/n7 2.921 xchain.xc7_1.xc1 n7/rf
limiter window_dbm_ff_hot        -33.49 -12.96
limiter peak_ff_hot              44.29 -21
limiter sensitivity_dbm_ff_hot   -25.44
limiter t90_us_timepoints_ff_hot 0.6035 16574

limited tt       -35   0.06738 0.1177 0.1667 0.2158 0.2651 0.3143 0.2641 0.2164 0.1683
limited tt       -34   0.0734 0.1291 0.1834 0.2379 0.2924 0.347 0.301 0.2576 0.1806
limited tt       -33   0.0806 0.1429 0.2038 0.2648 0.3257 0.3867 0.3461 0.3085 0.1943
limited tt       -32   0.08874 0.1585 0.2268 0.2952 0.3635 0.4319 0.3979 0.3669 0.2092
limited tt       -31   0.09769 0.1757 0.2514 0.3281 0.4053 0.482 0.4562 0.4334 0.2249
limited tt       -30   0.108 0.1958 0.2816 0.3679 0.4547 0.5409 0.5237 0.51 0.2421
limited tt       -29   0.1203 0.2197 0.3178 0.4153 0.5125 0.61 0.6026 0.5995 0.2614
limited tt       -28   0.1345 0.2474 0.3585 0.4693 0.5797 0.6905 0.6958 0.7058 0.283
limited tt       -27   0.1503 0.2783 0.4039 0.5297 0.6556 0.7814 0.8017 0.8267 0.3064
limited tt       -26   0.1675 0.3124 0.4552 0.5979 0.7407 0.8834 0.9202 0.9621 0.3317
limited tt       -25   0.188 0.3525 0.5144 0.6764 0.8383 1 1.056 1.117 0.3595
limited tt       -24   0.2117 0.3991 0.5837 0.7683 0.9529 1.138 1.215 1.299 0.3913
limited tt       -23   0.2382 0.4515 0.6617 0.8719 1.082 1.292 1.395 1.505 0.4261
limited tt       -22   0.2679 0.5104 0.7495 0.9886 1.228 1.467 1.598 1.737 0.4644
limited tt       -21   0.3008 0.5756 0.8468 1.118 1.389 1.66 1.824 1.995 0.5062
limited tt       -20   0.3362 0.6458 0.9515 1.257 1.563 1.869 2.066 2.272 0.5512
limited tt       -19   0.366 0.7052 1.04 1.375 1.711 2.046 2.272 2.508 0.5914
limited tt       -18   0.3865 0.7463 1.102 1.457 1.813 2.168 2.415 2.671 0.6232
limited tt       -17   0.4006 0.7749 1.145 1.515 1.884 2.254 2.515 2.786 0.6495
limited tt       -16   0.4111 0.7966 1.177 1.558 1.939 2.32 2.591 2.873 0.6731
limited tt       -15   0.4193 0.8142 1.204 1.594 1.985 2.375 2.655 2.947 0.6955
limited tt       -14   0.4268 0.8308 1.23 1.629 2.028 2.426 2.715 3.018 0.7187
limited tt       -13   0.4326 0.8442 1.251 1.657 2.064 2.47 2.765 3.073 0.7405
limited tt       -12.5 0.4353 0.8508 1.261 1.671 2.082 2.492 2.791 3.103 0.7522
limited tt       -12   0.438 0.8575 1.272 1.686 2.1 2.514 2.817 3.133 0.7638
limited tt       -11   0.443 0.8704 1.292 1.714 2.136 2.558 2.868 3.192 0.7882
limited tt       -10   0.4474 0.8828 1.312 1.742 2.172 2.601 2.919 3.252 0.8138
limited tt       -9    0.4516 0.8957 1.334 1.772 2.21 2.647 2.973 3.315 0.8414
limited tt       -8    0.4554 0.9085 1.355 1.802 2.249 2.695 3.03 3.38 0.871
limited tt       -7    0.4588 0.9213 1.377 1.833 2.289 2.745 3.088 3.448 0.9022
limited tt       -6    0.4619 0.9348 1.401 1.867 2.333 2.798 3.15 3.522 0.9363
limited tt       -5    0.4644 0.9484 1.425 1.901 2.378 2.854 3.216 3.599 0.9728
limited tt       -4    0.4666 0.9626 1.451 1.939 2.427 2.915 3.288 3.683 1.013
limited tt       -3    0.4684 0.9777 1.478 1.979 2.48 2.981 3.366 3.775 1.056
limited tt       -2    0.4694 0.9931 1.508 2.022 2.537 3.051 3.449 3.873 1.103
limited ss_cold  -33   0.1194 0.2197 0.3175 0.4152 0.5129 0.6109 0.4337 0.2595 0.2265
limited ss_cold  -32   0.1273 0.2343 0.3388 0.4434 0.5479 0.6527 0.4819 0.3144 0.2402
limited ss_cold  -31   0.1365 0.2507 0.3629 0.4752 0.5875 0.7 0.5367 0.3769 0.2549
limited ss_cold  -30   0.1471 0.2707 0.3926 0.5144 0.6362 0.7582 0.6044 0.4543 0.2718
limited ss_cold  -29   0.1586 0.2929 0.4253 0.5577 0.69 0.8226 0.6792 0.5397 0.2895
limited ss_cold  -28   0.1717 0.3184 0.4631 0.6077 0.7524 0.8971 0.7659 0.6389 0.3091
limited ss_cold  -27   0.187 0.3482 0.5071 0.6662 0.8252 0.9842 0.8674 0.7551 0.331
limited ss_cold  -26   0.2043 0.3821 0.5576 0.7331 0.9087 1.084 0.984 0.8887 0.355
limited ss_cold  -25   0.2244 0.4218 0.6167 0.8116 1.007 1.201 1.121 1.046 0.3823
limited ss_cold  -24   0.2473 0.4671 0.6841 0.9011 1.118 1.335 1.277 1.224 0.4125
limited ss_cold  -23   0.273 0.5179 0.76 1.002 1.244 1.486 1.453 1.427 0.4455
limited ss_cold  -22   0.3032 0.578 0.8497 1.121 1.393 1.665 1.662 1.666 0.4836
limited ss_cold  -21   0.3374 0.6461 0.9514 1.257 1.562 1.867 1.899 1.938 0.5259
limited ss_cold  -20   0.3758 0.7226 1.066 1.409 1.752 2.095 2.166 2.244 0.5727
limited ss_cold  -19   0.4179 0.8068 1.192 1.577 1.962 2.347 2.46 2.581 0.6235
limited ss_cold  -18   0.459 0.8892 1.315 1.742 2.168 2.594 2.749 2.913 0.6741
limited ss_cold  -17   0.4841 0.9402 1.392 1.844 2.296 2.747 2.929 3.121 0.7096
limited ss_cold  -16   0.4972 0.9677 1.434 1.9 2.366 2.832 3.03 3.238 0.7343
limited ss_cold  -15   0.5054 0.9858 1.462 1.938 2.414 2.889 3.1 3.321 0.7552
limited ss_cold  -14   0.5109 0.999 1.482 1.966 2.45 2.933 3.154 3.385 0.7744
limited ss_cold  -13   0.5149 1.01 1.5 1.99 2.481 2.971 3.202 3.443 0.7933
limited ss_cold  -12.5 0.5164 1.014 1.507 2.001 2.494 2.987 3.224 3.471 0.8029
limited ss_cold  -12   0.5179 1.019 1.515 2.012 2.508 3.004 3.246 3.498 0.8124
limited ss_cold  -11   0.5199 1.027 1.529 2.031 2.533 3.035 3.287 3.551 0.8319
limited ss_cold  -10   0.5215 1.035 1.543 2.051 2.559 3.067 3.33 3.606 0.8526
limited ss_cold  -9    0.5221 1.041 1.555 2.069 2.583 3.097 3.373 3.662 0.8743
limited ss_cold  -8    0.522 1.047 1.567 2.087 2.606 3.126 3.416 3.72 0.897
limited ss_cold  -7    0.5214 1.053 1.579 2.105 2.632 3.158 3.463 3.783 0.9217
limited ss_cold  -6    0.5198 1.058 1.591 2.123 2.656 3.189 3.512 3.85 0.9483
limited ss_cold  -5    0.5177 1.064 1.603 2.143 2.682 3.222 3.564 3.922 0.9766
limited ss_cold  -4    0.5148 1.068 1.615 2.162 2.709 3.256 3.619 3.999 1.007
limited ss_cold  -3    0.5116 1.074 1.628 2.183 2.738 3.294 3.68 4.084 1.041
limited ss_cold  -2    0.5093 1.08 1.644 2.207 2.77 3.335 3.746 4.178 1.077
limited ff_hot   -34   0.02842 0.05857 0.08796 0.1173 0.1467 0.176 0.2054 0.2366 0.1144
limited ff_hot   -33   0.03378 0.06976 0.1048 0.1399 0.175 0.2101 0.2451 0.2823 0.1266
limited ff_hot   -32   0.0401 0.08283 0.1245 0.1662 0.2079 0.2496 0.2913 0.3354 0.14
limited ff_hot   -31   0.04775 0.0985 0.1481 0.1977 0.2473 0.2969 0.3464 0.3987 0.1549
limited ff_hot   -30   0.05663 0.1166 0.1753 0.234 0.2927 0.3514 0.4101 0.4718 0.1714
limited ff_hot   -29   0.06744 0.1386 0.2083 0.278 0.3477 0.4174 0.4871 0.5602 0.1904
limited ff_hot   -28   0.08036 0.1647 0.2474 0.3301 0.4128 0.4955 0.5781 0.6647 0.2119
limited ff_hot   -27   0.09548 0.1951 0.2927 0.3903 0.488 0.5856 0.6832 0.7852 0.2356
limited ff_hot   -26   0.1117 0.2277 0.3415 0.4554 0.5692 0.6831 0.7969 0.9156 0.2604
limited ff_hot   -25   0.1305 0.2652 0.3976 0.5301 0.6625 0.7949 0.9273 1.065 0.2879
limited ff_hot   -24   0.1521 0.3083 0.4619 0.6156 0.7692 0.9229 1.077 1.236 0.3184
limited ff_hot   -23   0.1765 0.357 0.5347 0.7124 0.8901 1.068 1.246 1.43 0.352
limited ff_hot   -22   0.2036 0.4111 0.6154 0.8198 1.024 1.229 1.433 1.645 0.3887
limited ff_hot   -21   0.2328 0.4693 0.7024 0.9355 1.169 1.402 1.635 1.876 0.4283
limited ff_hot   -20   0.2588 0.5214 0.7803 1.039 1.298 1.557 1.816 2.084 0.4658
limited ff_hot   -19   0.2785 0.5611 0.8398 1.119 1.397 1.676 1.955 2.243 0.4979
limited ff_hot   -18   0.2932 0.5912 0.885 1.179 1.473 1.767 2.061 2.364 0.5258
limited ff_hot   -17   0.3047 0.615 0.921 1.227 1.533 1.839 2.145 2.462 0.5514
limited ff_hot   -16   0.3142 0.635 0.9513 1.268 1.584 1.9 2.217 2.544 0.5759
limited ff_hot   -15   0.3224 0.6526 0.9781 1.304 1.629 1.955 2.28 2.618 0.6001
limited ff_hot   -14   0.3298 0.669 1.003 1.337 1.671 2.006 2.34 2.687 0.6246
limited ff_hot   -13   0.3362 0.6838 1.026 1.369 1.711 2.053 2.396 2.752 0.6497
limited ff_hot   -12.5 0.3395 0.6913 1.038 1.385 1.731 2.077 2.424 2.784 0.6628
limited ff_hot   -12   0.3428 0.6989 1.049 1.4 1.751 2.101 2.452 2.817 0.6759
limited ff_hot   -11   0.3483 0.7129 1.072 1.431 1.789 2.148 2.507 2.881 0.7033
limited ff_hot   -10   0.3541 0.7275 1.095 1.462 1.829 2.196 2.564 2.947 0.7323
limited ff_hot   -9    0.3594 0.7419 1.118 1.494 1.87 2.246 2.622 3.016 0.7632
limited ff_hot   -8    0.3644 0.7565 1.142 1.527 1.912 2.297 2.682 3.086 0.7962
limited ff_hot   -7    0.369 0.7712 1.166 1.561 1.956 2.351 2.745 3.161 0.8314
limited ff_hot   -6    0.373 0.786 1.191 1.596 2.001 2.407 2.812 3.239 0.8691
limited ff_hot   -5    0.3771 0.802 1.218 1.635 2.051 2.468 2.884 3.324 0.9106
limited ff_hot   -4    0.3805 0.818 1.246 1.674 2.103 2.531 2.959 3.414 0.9546
limited ff_hot   -3    0.3833 0.8347 1.276 1.717 2.159 2.6 3.042 3.511 1.003
limited ff_hot   -2    0.3847 0.8511 1.307 1.762 2.218 2.674 3.13 3.617 1.055

currents tt       pmos_forward_50m   1.756e-07
currents tt       pmos_forward_100m  9.649e-07
currents tt       pmos_blocking_1v   1.738e-07
currents tt       nmos_forward_50m   1.679e-07
currents tt       nmos_forward_100m  7.816e-07
currents tt       nmos_blocking_1v   7.01e-08
currents ss_cold  pmos_forward_50m   1.579e-07
currents ss_cold  pmos_forward_100m  1e-06
currents ss_cold  pmos_blocking_1v   1.334e-07
currents ss_cold  nmos_forward_50m   1.513e-07
currents ss_cold  nmos_forward_100m  9.109e-07
currents ss_cold  nmos_blocking_1v   4.538e-08
currents ff_hot   pmos_forward_50m   7.693e-07
currents ff_hot   pmos_forward_100m  3.301e-06
currents ff_hot   pmos_blocking_1v   9.796e-07
currents ff_hot   nmos_forward_50m   2.331e-07
currents ff_hot   nmos_forward_100m  9.049e-07
currents ff_hot   nmos_blocking_1v   1.236e-07

divider A        drain              n2
divider A        compensating       stack 4
divider A        lower              long 2 2
divider A        segments           36
divider A        transistors        8
divider A        predicted_tt       0.1668 0.2309 0.2604
divider A        drift_mv_tt        93.59
divider A        band_tt            -20 0.1668 0.07373 0.2271
divider A        tau_us_tt          145.6
divider A        predicted_ss_cold  0.219 0.3155 0.332
divider A        drift_mv_ss_cold   113
divider A        band_ss_cold       -18 0.2742 0.3299 0.4652
divider A        tau_us_ss_cold     2.778e+04
divider A        predicted_ff_hot   0.09722 0.1402 0.1676
divider A        drift_mv_ff_hot    70.42
divider A        band_ff_hot        -20 0.09722 0 0.02993
divider A        tau_us_ff_hot      20.21
divider B        drain              n3
divider B        compensating       par 4
divider B        lower              long 1 3
divider B        segments           28
divider B        transistors        7
divider B        predicted_tt       0.1227 0.1867 0.2166
divider B        drift_mv_tt        93.92
divider B        band_tt            -20 0.1227 0.07373 0.2271
divider B        tau_us_tt          34.98
divider B        predicted_ss_cold  0.1989 0.3072 0.3303
divider B        drift_mv_ss_cold   131.5
divider B        band_ss_cold       -18 0.2604 0.3299 0.4652
divider B        tau_us_ss_cold     2997
divider B        predicted_ff_hot   0.03282 0.05894 0.07812
divider B        drift_mv_ff_hot    45.3
divider B        band_ff_hot        -20 0.03282 0 0.02993
divider B        tau_us_ff_hot      5.415
divider C        drain              n4
divider C        compensating       stack 3
divider C        lower              long 1 5
divider C        segments           43
divider C        transistors        8
divider C        predicted_tt       0.1602 0.2257 0.2608
divider C        drift_mv_tt        100.7
divider C        band_tt            -20 0.1602 0.07373 0.2271
divider C        tau_us_tt          149.1
divider C        predicted_ss_cold  0.2152 0.3132 0.3366
divider C        drift_mv_ss_cold   121.4
divider C        band_ss_cold       -18 0.2704 0.3299 0.4652
divider C        tau_us_ss_cold     2.771e+04
divider C        predicted_ff_hot   0.09658 0.1411 0.1729
divider C        drift_mv_ff_hot    76.32
divider C        band_ff_hot        -20 0.09658 0 0.02993
divider C        tau_us_ff_hot      17.82
divider D        drain              n5
divider D        compensating       stack 4
divider D        lower              long 2 6
divider D        segments           100
divider D        transistors        16
divider D        predicted_tt       0.1612 0.2299 0.2669
divider D        drift_mv_tt        105.7
divider D        band_tt            -20 0.1612 0.07373 0.2271
divider D        tau_us_tt          180.1
divider D        predicted_ss_cold  0.2222 0.3272 0.3536
divider D        drift_mv_ss_cold   131.4
divider D        band_ss_cold       -18 0.2811 0.3299 0.4652
divider D        tau_us_ss_cold     2.21e+04
divider D        predicted_ff_hot   0.08996 0.1339 0.1657
divider D        drift_mv_ff_hot    75.75
divider D        band_ff_hot        -20 0.08996 0 0.02993
divider D        tau_us_ff_hot      25.75
divider E        drain              n6
divider E        compensating       stack 3
divider E        lower              long 1 8
divider E        segments           67
divider E        transistors        11
divider E        predicted_tt       0.1553 0.2209 0.2577
divider E        drift_mv_tt        102.5
divider E        band_tt            -20 0.1553 0.07373 0.2271
divider E        tau_us_tt          174.3
divider E        predicted_ss_cold  0.2119 0.3102 0.3361
divider E        drift_mv_ss_cold   124.2
divider E        band_ss_cold       -18 0.2669 0.3299 0.4652
divider E        tau_us_ss_cold     3.207e+04
divider E        predicted_ff_hot   0.09261 0.1365 0.1692
divider E        drift_mv_ff_hot    76.63
divider E        band_ff_hot        -20 0.09261 0 0.02993
divider E        tau_us_ff_hot      19.65
divider F        drain              n2
divider F        compensating       long 1
divider F        lower              long 1 2
divider F        segments           24
divider F        transistors        3
divider F        predicted_tt       0.2153 0.2836 0.3161
divider F        drift_mv_tt        100.9
divider F        band_tt            -20 0.2153 0.1901 0.5147
divider F        tau_us_tt          146.9
divider F        predicted_ss_cold  0.2409 0.338 0.3547
divider F        drift_mv_ss_cold   113.8
divider F        band_ss_cold       -18 0.2964 0.2739 0.5856
divider F        tau_us_ss_cold     2.31e+04
divider F        predicted_ff_hot   0.1738 0.2304 0.2673
divider F        drift_mv_ff_hot    93.53
divider F        band_ff_hot        -20 0.1738 0.1913 0.4542
divider F        tau_us_ff_hot      21.73
divider tt       current_a          6.193e-10
divider tt       least_current_a    5.92e-11
divider tt       gmin_abstol        1e-13 1e-12
divider ss_cold  current_a          4.525e-13
divider ss_cold  least_current_a    3.785e-14
divider ss_cold  gmin_abstol        1e-16 1e-15
divider ff_hot   current_a          1.66e-08
divider ff_hot   least_current_a    1.759e-09
divider ff_hot   gmin_abstol        1e-11 1e-10
divider all      drift_floor_mv     131.5
divider all      band_excess_mv     69.55
divider all      current_limit_a    2.084e-08
divider all      segments           298
divider all      transistors        53
divider all      area_um2           498.5
divider all      tap_units          8

match 1meg   candidate f3.0-07-08 corner grid power_dbm none rp_ohm 14730.0 cp_f 1.339e-13 shunt_h 8.998e-8 series_f 2.03e-13
match 500k   candidate f1.0-03-02 corner grid power_dbm none rp_ohm 16190.0 cp_f 1.351e-13 shunt_h 9.221e-8 series_f 1.936e-13
match 300k   candidate f1.0-05-00 corner grid power_dbm none rp_ohm 10310.0 cp_f 1.383e-13 shunt_h 7.963e-8 series_f 2.428e-13
