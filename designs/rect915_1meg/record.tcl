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
study tt       window_dbm    -33.16 -11.97

study ss_cold  vcomp         0.3875
study ss_cold  vcomp_band    0.3299 0.4652
study ss_cold  vcomp1        0.4739
study ss_cold  vcomp1_band   0.2614 0.5816 low_end
study ss_cold  peak_pct      48.2
study ss_cold  peak_dbm      -18
study ss_cold  window_db     20.16
study ss_cold  window_dbm    -30.95 -10.79

study ff_hot   vcomp         0
study ff_hot   vcomp_band    0 0.02963 low_end
study ff_hot   vcomp1        0.3413
study ff_hot   vcomp1_band   0.1913 0.4538 low_end
study ff_hot   peak_pct      40.66
study ff_hot   peak_dbm      -21
study ff_hot   window_db     20.46
study ff_hot   window_dbm    -33.64 -13.19

chain pmos_units             16
chain pmos_l                 0.5
chain nmos_units             1
chain mim_units              8
chain area_um2               9223
chain window_db_sweep        23.04
chain peak_pct_sweep         51.33
chain runner_up              16 0.5 2 8
chain window_dbm_tt          -34.85 -2 high_end
chain peak_tt                80.26 -4
chain sensitivity_dbm_tt     -25.73
chain window_dbm_ss_cold     -32.41 -2 high_end
chain peak_ss_cold           81.99 -4
chain sensitivity_dbm_ss_cold -25.27
chain window_dbm_ff_hot      -33.23 -2 high_end
chain peak_ff_hot            73.07 -5
chain sensitivity_dbm_ff_hot -25.4

nodes ff_hot   -34  0.01244 0.0444 0.07549 0.1065 0.1376 0.1687 0.1998 0.2327 13.61
nodes ff_hot   -33  0.01641 0.05436 0.09131 0.1282 0.1652 0.2021 0.2391 0.2782 15.41
nodes ff_hot   -32  0.02157 0.06643 0.1102 0.1539 0.1976 0.2413 0.285 0.3312 17.36
nodes ff_hot   -31  0.02814 0.08114 0.1329 0.1845 0.2363 0.288 0.3397 0.3941 19.56
nodes ff_hot   -30  0.03591 0.09831 0.1593 0.2202 0.2812 0.3421 0.4031 0.4671 21.82
nodes ff_hot   -29  0.04583 0.1198 0.1921 0.2645 0.3368 0.4091 0.4814 0.5573 24.66
nodes ff_hot   -28  0.05761 0.1449 0.2304 0.3158 0.4013 0.4868 0.5722 0.6616 27.62
nodes ff_hot   -27  0.07132 0.1739 0.2743 0.3749 0.4753 0.5759 0.6763 0.7812 30.58
nodes ff_hot   -26  0.0864 0.2053 0.3218 0.4385 0.555 0.6717 0.7882 0.9097 32.95
nodes ff_hot   -25  0.1041 0.2419 0.3772 0.5126 0.6479 0.7833 0.9185 1.059 35.44
nodes ff_hot   -24  0.1242 0.2834 0.4399 0.5964 0.7528 0.9093 1.066 1.228 37.87
nodes ff_hot   -23  0.1477 0.3318 0.5128 0.6938 0.8748 1.056 1.237 1.424 40.48
nodes ff_hot   -22  0.1742 0.386 0.5944 0.8029 1.011 1.22 1.428 1.644 42.84
nodes ff_hot   -21  0.2068 0.4527 0.6949 0.9372 1.179 1.422 1.664 1.914 46.15
nodes ff_hot   -20  0.2436 0.5279 0.8082 1.089 1.369 1.649 1.929 2.219 49.23
nodes ff_hot   -19  0.2842 0.6107 0.9328 1.255 1.577 1.899 2.221 2.553 51.79
nodes ff_hot   -18  0.3279 0.7 1.067 1.435 1.802 2.169 2.536 2.914 53.6
nodes ff_hot   -17  0.3785 0.8031 1.223 1.642 2.061 2.481 2.9 3.331 55.59
nodes ff_hot   -16  0.436 0.9203 1.399 1.878 2.357 2.835 3.314 3.806 57.66
nodes ff_hot   -15  0.5011 1.053 1.599 2.145 2.691 3.237 3.783 4.343 59.65
nodes ff_hot   -14  0.5744 1.203 1.824 2.446 3.068 3.69 4.311 4.949 61.51
nodes ff_hot   -13  0.6578 1.373 2.081 2.789 3.497 4.204 4.912 5.637 63.39
nodes ff_hot   -12  0.7517 1.564 2.37 3.175 3.98 4.785 5.59 6.414 65.19
nodes ff_hot   -11  0.8572 1.78 2.694 3.609 4.523 5.438 6.352 7.287 66.85
nodes ff_hot   -10  0.9754 2.021 3.059 4.096 5.133 6.17 7.208 8.267 68.34
nodes ff_hot   -9   1.108 2.292 3.467 4.641 5.816 6.991 8.166 9.364 69.66
nodes ff_hot   -8   1.256 2.596 3.925 5.255 6.585 7.914 9.244 10.6 70.89
nodes ff_hot   -7   1.422 2.936 4.439 5.942 7.445 8.949 10.45 11.98 71.97
nodes ff_hot   -6   1.604 3.312 5.008 6.703 8.399 10.1 11.79 13.52 72.74
nodes ff_hot   -5   1.801 3.721 5.629 7.537 9.444 11.35 13.26 15.2 73.07
nodes ff_hot   -4   2.006 4.156 6.293 8.429 10.57 12.7 14.84 17.01 72.7
nodes ff_hot   -3   2.213 4.608 6.989 9.37 11.75 14.13 16.51 18.93 71.51
nodes ff_hot   -2   2.413 5.064 7.7 10.34 12.97 15.61 18.25 20.92 69.39
nodes tt       -35  0.0503 0.103 0.1545 0.2059 0.2574 0.309 0.261 0.2157 14.71
nodes tt       -34  0.05553 0.1139 0.1708 0.2278 0.2847 0.3417 0.2981 0.2572 16.61
nodes tt       -33  0.06201 0.1271 0.1907 0.2542 0.3178 0.3815 0.3436 0.3086 19.01
nodes tt       -32  0.06924 0.1413 0.212 0.2829 0.3538 0.4247 0.3934 0.3654 21.16
nodes tt       -31  0.07746 0.1582 0.2373 0.3164 0.3957 0.4749 0.4511 0.4308 23.37
nodes tt       -30  0.08705 0.1776 0.2665 0.3553 0.4442 0.5331 0.5183 0.5072 25.69
nodes tt       -29  0.09851 0.2011 0.3015 0.402 0.5025 0.603 0.599 0.599 28.5
nodes tt       -28  0.1115 0.2274 0.3411 0.4547 0.5683 0.6819 0.6904 0.7034 31.22
nodes tt       -27  0.1267 0.2579 0.3867 0.5156 0.6444 0.7733 0.7966 0.8247 34.09
nodes tt       -26  0.1433 0.2915 0.437 0.5827 0.7283 0.8739 0.9135 0.9584 36.52
nodes tt       -25  0.1624 0.3303 0.4952 0.6603 0.8253 0.9903 1.049 1.113 39.18
nodes tt       -24  0.1849 0.3757 0.5634 0.7512 0.9389 1.127 1.208 1.295 42.13
nodes tt       -23  0.21 0.4267 0.6401 0.8536 1.067 1.28 1.387 1.5 44.88
nodes tt       -22  0.238 0.4835 0.7257 0.968 1.21 1.453 1.588 1.73 47.45
nodes tt       -21  0.2702 0.5488 0.8237 1.099 1.374 1.649 1.816 1.991 49.91
nodes tt       -20  0.3084 0.6265 0.9405 1.254 1.568 1.882 2.088 2.302 53
nodes tt       -19  0.3511 0.7137 1.072 1.43 1.788 2.146 2.396 2.655 56
nodes tt       -18  0.3985 0.8101 1.217 1.624 2.031 2.438 2.736 3.045 58.49
nodes tt       -17  0.4515 0.9183 1.38 1.842 2.303 2.765 3.117 3.481 60.74
nodes tt       -16  0.5114 1.041 1.564 2.088 2.612 3.135 3.549 3.976 62.94
nodes tt       -15  0.5792 1.179 1.773 2.367 2.961 3.555 4.039 4.537 65.09
nodes tt       -14  0.6564 1.337 2.011 2.685 3.359 4.033 4.597 5.176 67.29
nodes tt       -13  0.7432 1.514 2.279 3.043 3.807 4.571 5.226 5.896 69.36
nodes tt       -12  0.8408 1.714 2.58 3.446 4.312 5.177 5.933 6.706 71.27
nodes tt       -11  0.9506 1.939 2.919 3.899 4.879 5.859 6.729 7.618 73.06
nodes tt       -10  1.074 2.191 3.3 4.409 5.517 6.626 7.624 8.642 74.69
nodes tt       -9   1.212 2.474 3.727 4.98 6.233 7.486 8.628 9.792 76.16
nodes tt       -8   1.367 2.792 4.207 5.623 7.038 8.453 9.757 11.08 77.53
nodes tt       -7   1.54 3.148 4.745 6.342 7.94 9.537 11.02 12.53 78.74
nodes tt       -6   1.732 3.543 5.344 7.144 8.944 10.74 12.43 14.15 79.69
nodes tt       -5   1.942 3.978 6.002 8.027 10.05 12.08 13.99 15.93 80.25
nodes tt       -4   2.167 4.449 6.718 8.988 11.26 13.53 15.69 17.87 80.26
nodes tt       -3   2.403 4.951 7.486 10.02 12.56 15.09 17.51 19.97 79.58
nodes tt       -2   2.643 5.474 8.291 11.11 13.93 16.74 19.45 22.19 78.02
nodes ss_cold  -33  0.1092 0.2086 0.3063 0.404 0.5017 0.5996 0.4298 0.2631 13.81
nodes ss_cold  -32  0.1161 0.2222 0.3264 0.4307 0.535 0.6395 0.476 0.316 15.82
nodes ss_cold  -31  0.1243 0.2383 0.3505 0.4626 0.5748 0.6871 0.5314 0.3793 18.12
nodes ss_cold  -30  0.134 0.2575 0.3791 0.5006 0.6222 0.7439 0.5976 0.4551 20.69
nodes ss_cold  -29  0.1446 0.2787 0.4106 0.5426 0.6745 0.8066 0.6708 0.539 23.04
nodes ss_cold  -28  0.1571 0.3037 0.448 0.5923 0.7366 0.881 0.7576 0.6386 25.73
nodes ss_cold  -27  0.1713 0.3322 0.4907 0.6492 0.8078 0.9663 0.8574 0.7531 28.42
nodes ss_cold  -26  0.1874 0.3646 0.5394 0.7142 0.889 1.064 0.9714 0.8839 31.09
nodes ss_cold  -25  0.2072 0.4045 0.5991 0.7938 0.9884 1.183 1.111 1.044 34.45
nodes ss_cold  -24  0.2285 0.4477 0.6639 0.8801 1.096 1.313 1.262 1.217 37.23
nodes ss_cold  -23  0.2529 0.4972 0.7384 0.9795 1.221 1.462 1.437 1.418 40.11
nodes ss_cold  -22  0.2816 0.5555 0.8261 1.097 1.367 1.638 1.642 1.654 43.39
nodes ss_cold  -21  0.3144 0.6223 0.9266 1.231 1.535 1.84 1.879 1.925 46.69
nodes ss_cold  -20  0.3513 0.6977 1.04 1.383 1.725 2.068 2.146 2.232 49.84
nodes ss_cold  -19  0.3932 0.7833 1.169 1.555 1.941 2.327 2.449 2.58 52.88
nodes ss_cold  -18  0.4405 0.8799 1.315 1.75 2.185 2.62 2.792 2.974 55.78
nodes ss_cold  -17  0.4932 0.9878 1.478 1.968 2.457 2.947 3.176 3.415 58.44
nodes ss_cold  -16  0.5528 1.11 1.662 2.214 2.766 3.318 3.611 3.914 61.05
nodes ss_cold  -15  0.6208 1.249 1.872 2.495 3.118 3.741 4.106 4.483 63.65
nodes ss_cold  -14  0.6971 1.406 2.108 2.811 3.514 4.216 4.663 5.123 65.91
nodes ss_cold  -13  0.7833 1.582 2.375 3.168 3.961 4.753 5.293 5.846 68.25
nodes ss_cold  -12  0.8804 1.781 2.676 3.57 4.465 5.359 6.003 6.662 70.39
nodes ss_cold  -11  0.9905 2.007 3.017 4.027 5.036 6.046 6.808 7.587 72.47
nodes ss_cold  -10  1.115 2.262 3.401 4.541 5.681 6.82 7.716 8.63 74.47
nodes ss_cold  -9   1.253 2.546 3.83 5.115 6.4 7.684 8.73 9.794 76.2
nodes ss_cold  -8   1.408 2.865 4.312 5.76 7.208 8.655 9.869 11.1 77.78
nodes ss_cold  -7   1.583 3.223 4.853 6.484 8.115 9.745 11.15 12.57 79.22
nodes ss_cold  -6   1.777 3.623 5.458 7.294 9.13 10.97 12.58 14.22 80.47
nodes ss_cold  -5   1.992 4.066 6.13 8.194 10.26 12.32 14.17 16.04 81.41
nodes ss_cold  -4   2.228 4.555 6.871 9.188 11.5 13.82 15.93 18.07 81.99
nodes ss_cold  -3   2.481 5.083 7.674 10.27 12.86 15.45 17.84 20.26 81.91
nodes ss_cold  -2   2.752 5.648 8.533 11.42 14.3 17.19 19.88 22.61 80.99

limiter levels                   3
limiter units                    2
limiter bounds_v_tt              1.246 5.615
limiter onset_v_tt               2.941
limiter current_1v_a_tt          1.186e-12
limiter held_v_sink_a_tt         3.81 6.66e-05
limiter stress_unlimited_tt      15.93 4.473 xchain.xm2_1.xm1 n2/n1 14.03 xchain.xc7_1.xc1 n7/rf
limiter stress_tt                3.595 1.451 xchain.xm2_1.xm1 n2/n1 3.228 xchain.xc7_1.xc1 n7/rf
limiter window_dbm_tt            -34.85 -11.8
limiter peak_tt                  51.33 -20
limiter sensitivity_dbm_tt       -25.74
limiter t90_us_timepoints_tt     0.6024 16545
limiter bounds_v_ss_cold         1.651 5.491
limiter onset_v_ss_cold          3.388
limiter current_1v_a_ss_cold     6.867e-13
limiter held_v_sink_a_ss_cold    4.099 6.281e-05
limiter stress_unlimited_ss_cold 16.05 4.518 xchain.xm2_1.xm1 n2/n1 14.2 xchain.xc7_1.xc1 n7/rf
limiter stress_ss_cold           3.915 1.521 xchain.xm2_1.xm1 n2/n1 3.563 xchain.xc7_1.xc1 n7/rf
limiter window_dbm_ss_cold       -32.41 -10.7
limiter peak_ss_cold             53.25 -18
limiter sensitivity_dbm_ss_cold  -25.27
limiter t90_us_timepoints_ss_cold 0.2134 5866
limiter bounds_v_ff_hot          1.502 5.713
limiter onset_v_ff_hot           2.528
limiter current_1v_a_ff_hot      8.649e-11
limiter held_v_sink_a_ff_hot     3.507 6.589e-05
limiter stress_unlimited_ff_hot  15.2 4.252 xchain.xm8_1.xm1 out/n7 13.3 xchain.xc7_1.xc1 n7/rf
limiter stress_ff_hot            3.317 1.35 xchain.xm8_1.xm1 out/n7 2.897 xchain.xc7_1.xc1 n7/rf
limiter window_dbm_ff_hot        -33.23 -12.97
limiter peak_ff_hot              44.12 -21
limiter sensitivity_dbm_ff_hot   -25.39
limiter t90_us_timepoints_ff_hot 0.6189 16996

limited tt       -35   0.05029 0.103 0.1545 0.2059 0.2574 0.309 0.261 0.2156 0.171
limited tt       -34   0.05554 0.1138 0.1708 0.2277 0.2847 0.3417 0.2981 0.2573 0.1834
limited tt       -33   0.06208 0.1272 0.1909 0.2545 0.3182 0.3819 0.344 0.3091 0.1975
limited tt       -32   0.06909 0.1415 0.2123 0.2831 0.3539 0.4247 0.3931 0.3647 0.212
limited tt       -31   0.07747 0.1585 0.2377 0.317 0.3963 0.4756 0.4517 0.4313 0.2279
limited tt       -30   0.08698 0.1777 0.2665 0.3554 0.4442 0.5331 0.5181 0.5069 0.245
limited tt       -29   0.09841 0.2008 0.3011 0.4015 0.5018 0.6022 0.5981 0.598 0.2645
limited tt       -28   0.1117 0.2276 0.3413 0.455 0.5688 0.6825 0.6912 0.7043 0.2862
limited tt       -27   0.1266 0.2578 0.3867 0.5156 0.6445 0.7734 0.7967 0.8249 0.3097
limited tt       -26   0.1433 0.2916 0.4374 0.5831 0.7289 0.8747 0.9144 0.9594 0.3349
limited tt       -25   0.1624 0.3303 0.4954 0.6605 0.8256 0.9907 1.049 1.114 0.3629
limited tt       -24   0.1849 0.3758 0.5636 0.7514 0.9392 1.127 1.208 1.295 0.3947
limited tt       -23   0.2102 0.427 0.6405 0.854 1.068 1.281 1.387 1.5 0.4296
limited tt       -22   0.2383 0.4842 0.7264 0.9687 1.211 1.453 1.588 1.73 0.4677
limited tt       -21   0.2698 0.5481 0.8226 1.097 1.372 1.646 1.813 1.987 0.5096
limited tt       -20   0.3036 0.6172 0.9266 1.236 1.545 1.855 2.056 2.266 0.5549
limited tt       -19   0.3317 0.6753 1.015 1.354 1.693 2.032 2.263 2.503 0.5956
limited tt       -18   0.3501 0.7148 1.075 1.435 1.795 2.155 2.407 2.668 0.6279
limited tt       -17   0.3616 0.7413 1.116 1.491 1.866 2.241 2.506 2.782 0.6546
limited tt       -16   0.3691 0.7605 1.147 1.533 1.92 2.306 2.583 2.87 0.6786
limited tt       -15   0.374 0.7753 1.171 1.568 1.964 2.36 2.646 2.944 0.7015
limited tt       -14   0.3773 0.7877 1.193 1.598 2.003 2.408 2.703 3.01 0.7245
limited tt       -13   0.3791 0.7983 1.212 1.626 2.04 2.453 2.756 3.072 0.7478
limited tt       -12.5 0.3792 0.8027 1.22 1.639 2.056 2.474 2.781 3.101 0.7598
limited tt       -12   0.3794 0.807 1.229 1.651 2.073 2.495 2.806 3.13 0.7717
limited tt       -11   0.3788 0.8153 1.246 1.676 2.107 2.537 2.857 3.19 0.7968
limited tt       -10   0.3771 0.8226 1.262 1.701 2.141 2.58 2.908 3.25 0.8236
limited tt       -9    0.374 0.829 1.277 1.726 2.175 2.623 2.959 3.311 0.8518
limited tt       -8    0.3699 0.8349 1.293 1.752 2.21 2.668 3.014 3.376 0.8822
limited tt       -7    0.3642 0.84 1.309 1.778 2.246 2.715 3.071 3.444 0.915
limited tt       -6    0.3571 0.8445 1.324 1.804 2.285 2.764 3.131 3.516 0.95
limited tt       -5    0.3483 0.8484 1.341 1.833 2.325 2.817 3.195 3.593 0.9881
limited tt       -4    0.3379 0.8517 1.357 1.863 2.368 2.873 3.264 3.676 1.029
limited tt       -3    0.3282 0.857 1.377 1.897 2.416 2.936 3.339 3.768 1.074
limited tt       -2    0.325 0.8684 1.402 1.936 2.47 3.004 3.421 3.865 1.122
limited ss_cold  -33   0.1092 0.2085 0.3062 0.4039 0.5016 0.5995 0.4296 0.263 0.2351
limited ss_cold  -32   0.1161 0.2221 0.3264 0.4307 0.5349 0.6394 0.476 0.3159 0.2486
limited ss_cold  -31   0.1243 0.2384 0.3506 0.4628 0.575 0.6874 0.5318 0.3797 0.2636
limited ss_cold  -30   0.134 0.2575 0.379 0.5006 0.6221 0.7438 0.5975 0.4549 0.2803
limited ss_cold  -29   0.1445 0.2785 0.4104 0.5423 0.6742 0.8063 0.6704 0.5385 0.2978
limited ss_cold  -28   0.157 0.3033 0.4474 0.5915 0.7356 0.8799 0.7565 0.6375 0.3175
limited ss_cold  -27   0.1714 0.3323 0.4909 0.6496 0.8082 0.967 0.8589 0.7553 0.3396
limited ss_cold  -26   0.1876 0.365 0.5397 0.7145 0.8893 1.064 0.9713 0.8836 0.3631
limited ss_cold  -25   0.2073 0.4048 0.5994 0.7941 0.9887 1.183 1.111 1.044 0.391
limited ss_cold  -24   0.2286 0.4478 0.6641 0.8804 1.097 1.313 1.263 1.218 0.4206
limited ss_cold  -23   0.2528 0.4971 0.7381 0.9793 1.22 1.461 1.436 1.417 0.4535
limited ss_cold  -22   0.2817 0.5557 0.8263 1.097 1.368 1.638 1.643 1.655 0.4915
limited ss_cold  -21   0.3144 0.6224 0.9268 1.231 1.536 1.84 1.879 1.926 0.534
limited ss_cold  -20   0.3513 0.6977 1.04 1.383 1.725 2.068 2.146 2.232 0.581
limited ss_cold  -19   0.3923 0.7814 1.166 1.551 1.936 2.321 2.443 2.573 0.6326
limited ss_cold  -18   0.4316 0.8623 1.289 1.715 2.141 2.568 2.732 2.905 0.6835
limited ss_cold  -17   0.4548 0.9121 1.365 1.818 2.27 2.723 2.915 3.116 0.7197
limited ss_cold  -16   0.4654 0.9377 1.405 1.873 2.34 2.807 3.016 3.235 0.745
limited ss_cold  -15   0.4705 0.9531 1.431 1.908 2.386 2.864 3.085 3.316 0.7662
limited ss_cold  -14   0.4727 0.9636 1.45 1.935 2.421 2.907 3.139 3.382 0.786
limited ss_cold  -13   0.473 0.9712 1.464 1.958 2.451 2.944 3.187 3.44 0.8055
limited ss_cold  -12.5 0.4722 0.9739 1.47 1.967 2.463 2.96 3.208 3.468 0.8154
limited ss_cold  -12   0.4715 0.9766 1.477 1.976 2.476 2.976 3.23 3.495 0.8252
limited ss_cold  -11   0.4685 0.9802 1.486 1.993 2.499 3.005 3.271 3.548 0.8453
limited ss_cold  -10   0.4643 0.9828 1.496 2.009 2.522 3.034 3.312 3.602 0.8666
limited ss_cold  -9    0.4588 0.9841 1.504 2.023 2.543 3.062 3.353 3.657 0.889
limited ss_cold  -8    0.4517 0.9842 1.511 2.037 2.564 3.09 3.396 3.716 0.913
limited ss_cold  -7    0.4432 0.983 1.517 2.05 2.584 3.118 3.44 3.777 0.9384
limited ss_cold  -6    0.4337 0.9815 1.523 2.064 2.606 3.147 3.488 3.844 0.966
limited ss_cold  -5    0.4247 0.9807 1.53 2.079 2.628 3.178 3.538 3.915 0.9952
limited ss_cold  -4    0.4201 0.984 1.541 2.098 2.654 3.212 3.594 3.992 1.026
limited ss_cold  -3    0.423 0.9943 1.558 2.122 2.686 3.251 3.655 4.077 1.059
limited ss_cold  -2    0.4326 1.011 1.582 2.153 2.723 3.295 3.722 4.17 1.093
limited ff_hot   -34   0.01246 0.04442 0.07551 0.1066 0.1377 0.1687 0.1998 0.2328 0.1164
limited ff_hot   -33   0.01652 0.05447 0.09141 0.1283 0.1653 0.2022 0.2391 0.2782 0.1288
limited ff_hot   -32   0.02168 0.06655 0.1103 0.154 0.1977 0.2414 0.2851 0.3313 0.1423
limited ff_hot   -31   0.02816 0.08116 0.1329 0.1846 0.2363 0.288 0.3397 0.3941 0.1573
limited ff_hot   -30   0.03592 0.09831 0.1593 0.2202 0.2812 0.3421 0.4031 0.4671 0.174
limited ff_hot   -29   0.04579 0.1198 0.1921 0.2644 0.3368 0.4091 0.4815 0.5573 0.1935
limited ff_hot   -28   0.0576 0.1449 0.2304 0.3158 0.4013 0.4868 0.5722 0.6616 0.2151
limited ff_hot   -27   0.07162 0.174 0.2742 0.3745 0.4747 0.575 0.6751 0.7798 0.2386
limited ff_hot   -26   0.08646 0.2053 0.3219 0.4385 0.555 0.6716 0.7881 0.9096 0.2634
limited ff_hot   -25   0.1041 0.2418 0.3771 0.5124 0.6476 0.7829 0.9182 1.059 0.291
limited ff_hot   -24   0.1244 0.2838 0.4404 0.5971 0.7538 0.9104 1.067 1.23 0.3216
limited ff_hot   -23   0.1475 0.3314 0.5122 0.6931 0.8739 1.055 1.236 1.423 0.3554
limited ff_hot   -22   0.1732 0.3842 0.5918 0.7994 1.007 1.215 1.422 1.637 0.3921
limited ff_hot   -21   0.2012 0.4419 0.6789 0.916 1.153 1.39 1.627 1.872 0.4326
limited ff_hot   -20   0.2253 0.4923 0.7554 1.019 1.282 1.545 1.808 2.08 0.4703
limited ff_hot   -19   0.2427 0.5302 0.8135 1.097 1.38 1.664 1.947 2.24 0.5027
limited ff_hot   -18   0.2549 0.5582 0.857 1.156 1.455 1.754 2.052 2.361 0.5309
limited ff_hot   -17   0.2635 0.5795 0.8909 1.202 1.514 1.825 2.137 2.459 0.557
limited ff_hot   -16   0.2696 0.5968 0.919 1.241 1.563 1.886 2.208 2.541 0.5819
limited ff_hot   -15   0.2741 0.6112 0.9431 1.275 1.607 1.939 2.271 2.615 0.6066
limited ff_hot   -14   0.2771 0.6237 0.965 1.306 1.648 1.989 2.33 2.684 0.6318
limited ff_hot   -13   0.279 0.6347 0.9847 1.335 1.685 2.035 2.385 2.749 0.6573
limited ff_hot   -12.5 0.2793 0.6397 0.9944 1.349 1.704 2.058 2.412 2.781 0.6707
limited ff_hot   -12   0.2797 0.6446 1.004 1.363 1.722 2.081 2.44 2.813 0.6842
limited ff_hot   -11   0.2794 0.6537 1.022 1.39 1.758 2.126 2.494 2.877 0.7124
limited ff_hot   -10   0.278 0.662 1.039 1.417 1.794 2.172 2.549 2.943 0.7423
limited ff_hot   -9    0.2754 0.6696 1.057 1.444 1.832 2.219 2.606 3.011 0.7743
limited ff_hot   -8    0.2714 0.6764 1.074 1.471 1.869 2.267 2.664 3.081 0.8082
limited ff_hot   -7    0.2661 0.6826 1.091 1.5 1.909 2.317 2.726 3.155 0.8448
limited ff_hot   -6    0.2587 0.6877 1.108 1.529 1.949 2.37 2.79 3.233 0.8843
limited ff_hot   -5    0.2493 0.6916 1.125 1.558 1.992 2.425 2.858 3.316 0.9267
limited ff_hot   -4    0.2361 0.6934 1.141 1.588 2.036 2.484 2.931 3.405 0.9731
limited ff_hot   -3    0.215 0.6894 1.153 1.617 2.081 2.545 3.009 3.502 1.025
limited ff_hot   -2    0.1916 0.6844 1.166 1.647 2.129 2.61 3.092 3.605 1.08

currents tt       pmos_forward_50m   1.756e-07
currents tt       pmos_forward_100m  9.649e-07
currents tt       pmos_blocking_1v   1.738e-07
currents tt       nmos_forward_50m   1.679e-07
currents tt       nmos_forward_100m  7.816e-07
currents tt       nmos_blocking_1v   7.01e-08
currents ss_cold  pmos_forward_50m   1.142e-07
currents ss_cold  pmos_forward_100m  7.582e-07
currents ss_cold  pmos_blocking_1v   9.126e-08
currents ss_cold  nmos_forward_50m   1.513e-07
currents ss_cold  nmos_forward_100m  9.109e-07
currents ss_cold  nmos_blocking_1v   4.538e-08
currents ff_hot   pmos_forward_50m   7.693e-07
currents ff_hot   pmos_forward_100m  3.301e-06
currents ff_hot   pmos_blocking_1v   9.796e-07
currents ff_hot   nmos_forward_50m   2.984e-07
currents ff_hot   nmos_forward_100m  1.146e-06
currents ff_hot   nmos_blocking_1v   1.607e-07

divider A        drain              n2
divider A        compensating       stack 3
divider A        lower              long 2 2
divider A        segments           35
divider A        transistors        7
divider A        predicted_tt       0.1509 0.2088 0.2227
divider A        drift_mv_tt        71.79
divider A        band_tt            -20 0.1509 0.07373 0.2271
divider A        tau_us_tt          198.2
divider A        predicted_ss_cold  0.2059 0.2973 0.2995
divider A        drift_mv_ss_cold   94.84
divider A        band_ss_cold       -18 0.2604 0.3299 0.4652
divider A        tau_us_ss_cold     4.621e+04
divider A        predicted_ff_hot   0.08017 0.1156 0.128
divider A        drift_mv_ff_hot    47.81
divider A        band_ff_hot        -20 0.08017 0 0.02963
divider A        tau_us_ff_hot      22.08
divider B        drain              n3
divider B        compensating       stack 6
divider B        lower              long 3 3
divider B        segments           78
divider B        transistors        15
divider B        predicted_tt       0.1771 0.2449 0.2716
divider B        drift_mv_tt        94.5
divider B        band_tt            -20 0.1771 0.07373 0.2271
divider B        tau_us_tt          177.5
divider B        predicted_ss_cold  0.2357 0.3422 0.357
divider B        drift_mv_ss_cold   121.3
divider B        band_ss_cold       -18 0.2975 0.3299 0.4652
divider B        tau_us_ss_cold     1.843e+04
divider B        predicted_ff_hot   0.1025 0.1465 0.17
divider B        drift_mv_ff_hot    67.53
divider B        band_ff_hot        -20 0.1025 0 0.02963
divider B        tau_us_ff_hot      30.11
divider C        drain              n4
divider C        compensating       stack 3
divider C        lower              long 1 5
divider C        segments           43
divider C        transistors        8
divider C        predicted_tt       0.1568 0.2207 0.2506
divider C        drift_mv_tt        93.74
divider C        band_tt            -20 0.1568 0.07373 0.2271
divider C        tau_us_tt          170.7
divider C        predicted_ss_cold  0.2109 0.3076 0.326
divider C        drift_mv_ss_cold   115.1
divider C        band_ss_cold       -18 0.2659 0.3299 0.4652
divider C        tau_us_ss_cold     3.518e+04
divider C        predicted_ff_hot   0.09403 0.1365 0.1632
divider C        drift_mv_ff_hot    69.16
divider C        band_ff_hot        -20 0.09403 0 0.02963
divider C        tau_us_ff_hot      18.99
divider D        drain              n5
divider D        compensating       par 1
divider D        lower              long 1 6
divider D        segments           49
divider D        transistors        7
divider D        predicted_tt       0.1384 0.2043 0.2366
divider D        drift_mv_tt        98.25
divider D        band_tt            -20 0.1384 0.07373 0.2271
divider D        tau_us_tt          99.02
divider D        predicted_ss_cold  0.2034 0.3077 0.3308
divider D        drift_mv_ss_cold   127.4
divider D        band_ss_cold       -18 0.2623 0.3299 0.4652
divider D        tau_us_ss_cold     1.358e+04
divider D        predicted_ff_hot   0.06078 0.09765 0.1227
divider D        drift_mv_ff_hot    61.93
divider D        band_ff_hot        -20 0.06078 0 0.02963
divider D        tau_us_ff_hot      12.78
divider E        drain              n6
divider E        compensating       stack 3
divider E        lower              long 1 8
divider E        segments           67
divider E        transistors        11
divider E        predicted_tt       0.1538 0.219 0.254
divider E        drift_mv_tt        100.3
divider E        band_tt            -20 0.1538 0.07373 0.2271
divider E        tau_us_tt          182.6
divider E        predicted_ss_cold  0.2089 0.3073 0.3312
divider E        drift_mv_ss_cold   122.3
divider E        band_ss_cold       -18 0.2641 0.3299 0.4652
divider E        tau_us_ss_cold     3.634e+04
divider E        predicted_ff_hot   0.09161 0.1349 0.1657
divider E        drift_mv_ff_hot    74.07
divider E        band_ff_hot        -20 0.09161 0 0.02963
divider E        tau_us_ff_hot      20.1
divider F        drain              n2
divider F        compensating       long 1
divider F        lower              long 1 2
divider F        segments           24
divider F        transistors        3
divider F        predicted_tt       0.2057 0.2676 0.2828
divider F        drift_mv_tt        77.07
divider F        band_tt            -20 0.2057 0.1901 0.5147
divider F        tau_us_tt          218.3
divider F        predicted_ss_cold  0.2326 0.3246 0.3269
divider F        drift_mv_ss_cold   95.5
divider F        band_ss_cold       -18 0.2874 0.2614 0.5816
divider F        tau_us_ss_cold     4.177e+04
divider F        predicted_ff_hot   0.1641 0.2132 0.2305
divider F        drift_mv_ff_hot    66.43
divider F        band_ff_hot        -20 0.1641 0.1913 0.4538
divider F        tau_us_ff_hot      26.3
divider tt       current_a          4.118e-10
divider tt       least_current_a    5.313e-11
divider tt       gmin_abstol        1e-13 1e-12
divider ss_cold  current_a          2.553e-13
divider ss_cold  least_current_a    3.086e-14
divider ss_cold  gmin_abstol        1e-16 1e-15
divider ff_hot   current_a          1.331e-08
divider ff_hot   least_current_a    1.533e-09
divider ff_hot   gmin_abstol        1e-11 1e-10
divider all      drift_floor_mv     127.4
divider all      band_excess_mv     72.83
divider all      current_limit_a    2.08e-08
divider all      segments           296
divider all      transistors        51
divider all      area_um2           490.8
divider all      tap_units          8

match 1meg   candidate f3.0-02-01 corner grid power_dbm none rp_ohm 14090.0 cp_f 1.346e-13 shunt_h 8.862e-8 series_f 2.076e-13
match 500k   candidate f1.0-02-02 corner grid power_dbm none rp_ohm 15760.0 cp_f 1.351e-13 shunt_h 9.146e-8 series_f 1.963e-13
match 300k   candidate f1.0-05-01 corner grid power_dbm none rp_ohm 10280.0 cp_f 1.383e-13 shunt_h 7.955e-8 series_f 2.432e-13
