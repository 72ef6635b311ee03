Corner crossings
================

The specification judges the sensor at seven corners and the read path at three. At each of them the supply sits at the end that suits the transistors' corner (1.08 V at ss, 1.32 V at ff) and the resistors and capacitors follow the transistors (wcs at ss, bcs at ff). The ranges of the specification allow more: a supply from 1.08 V to 1.32 V at any process corner, -40 C to 125 C, and the passives at the corner opposite to the transistors. ``bin/terbik crossings`` (``make crossings``) runs each block's shortest bench at the corners and at the crossings below, on the extracted layout through ``signoff sim``, and bisects both thresholds of bbics at each. These runs stay outside CI.

.. list-table:: Corners and crossings
   :header-rows: 1

   * - name
     - kind
     - transistors
     - VDD (V)
     - temperature (C)
     - passives
   * - tt
     - specification
     - mos_tt
     - 1.2
     - 27
     - res_typ, cap_typ
   * - tt_cold
     - specification
     - mos_tt
     - 1.2
     - -40
     - res_typ, cap_typ
   * - tt_hot
     - specification
     - mos_tt
     - 1.2
     - 125
     - res_typ, cap_typ
   * - ss_cold
     - specification
     - mos_ss
     - 1.08
     - -40
     - res_wcs, cap_wcs
   * - ss_hot
     - specification
     - mos_ss
     - 1.08
     - 125
     - res_wcs, cap_wcs
   * - ff_cold
     - specification
     - mos_ff
     - 1.32
     - -40
     - res_bcs, cap_bcs
   * - ff_hot
     - specification
     - mos_ff
     - 1.32
     - 125
     - res_bcs, cap_bcs
   * - ss_cold_hv
     - crossing
     - mos_ss
     - 1.32
     - -40
     - res_wcs, cap_wcs
   * - ss_hot_hv
     - crossing
     - mos_ss
     - 1.32
     - 125
     - res_wcs, cap_wcs
   * - ff_cold_lv
     - crossing
     - mos_ff
     - 1.08
     - -40
     - res_bcs, cap_bcs
   * - ff_hot_lv
     - crossing
     - mos_ff
     - 1.08
     - 125
     - res_bcs, cap_bcs
   * - ss_cold_bcs
     - crossing
     - mos_ss
     - 1.08
     - -40
     - res_bcs, cap_bcs
   * - ss_hot_bcs
     - crossing
     - mos_ss
     - 1.08
     - 125
     - res_bcs, cap_bcs
   * - ff_cold_wcs
     - crossing
     - mos_ff
     - 1.32
     - -40
     - res_wcs, cap_wcs
   * - ff_hot_wcs
     - crossing
     - mos_ff
     - 1.32
     - 125
     - res_wcs, cap_wcs
   * - tt_lv
     - crossing
     - mos_tt
     - 1.08
     - 27
     - res_typ, cap_typ
   * - tt_hv
     - crossing
     - mos_tt
     - 1.32
     - 27
     - res_typ, cap_typ

The read path has rows at tt, ss_cold and ff_hot only, so the other four corners of the sensor are crossings for it too. The mismatch samples run only for the read path (50 at every corner and crossing). The sensor's benches run without mismatch here, as its mismatch rows are judged at its seven corners in CI.

A figure in bold misses its limit. A mismatch row gives the worst of its 50 samples, and a printed figure the worst over the runs in the sense its column names. Rows with a corner list of their own are not judged elsewhere.

bbics, the sensor alone (bench pulse)
-------------------------------------

Run by ``bin/terbik crossings`` at commit 314ab1c with uncommitted changes, 11 s on 8 cores (signoff sim exit status 0).

.. list-table:: Worst figure at each corner
   :header-rows: 1

   * - corner
     - delay_junction (ns)
     - detect_pw (V)
     - detect_nw (V)
     - quiet_pw (V)
     - quiet_nw (V)
     - quiet_reset (V)
     - delay_pw (ns)
     - delay_nw (ns)
     - detect60_pw (V)
     - detect60_nw (V)
   * - limit
     - at least 0, at most 5
     - at least 0.9
     - at least 0.9
     - at least -0.3, at most 0.3
     - at least -0.3, at most 0.3
     - at least -0.3, at most 0.3
     - at least 0, at most 5
     - at least 0, at most 5
     - at least 0.9
     - at least 0.9
   * - tt
     - 0.8801
     - 1.2
     - 1.2
     - 0.002076
     - 0.003272
     - 0.008585
     - 1.578
     - 0.7226
     - **2.47e-06** (missed)
     - **2.473e-06** (missed)
   * - tt_cold
     - 0.8343
     - 1.2
     - 1.2
     - 0.001511
     - 0.002407
     - 0.01007
     - 1.521
     - 0.6964
     - **7.365e-07** (missed)
     - **7.365e-07** (missed)
   * - tt_hot
     - 0.9287
     - 1.2
     - 1.2
     - 0.003092
     - 0.00671
     - 0.005643
     - 1.707
     - 0.8067
     - 1.2
     - 1.2
   * - ss_cold
     - 0.9154
     - 1.08
     - 1.08
     - 0.001929
     - 0.003137
     - 0.009953
     - 1.69
     - 0.7402
     - **1.403e-07** (missed)
     - **1.415e-07** (missed)
   * - ss_hot
     - 1.056
     - 1.08
     - 1.08
     - 0.00386
     - 0.007726
     - 0.005354
     - 2.012
     - 0.9273
     - 1.08
     - 1.08
   * - ff_cold
     - 0.7911
     - 1.32
     - 1.32
     - 0.001309
     - 0.002104
     - 0.01234
     - 1.396
     - 0.6337
     - **3.583e-06** (missed)
     - **3.583e-06** (missed)
   * - ff_hot
     - 0.8266
     - 1.32
     - 1.32
     - 0.002882
     - 0.007184
     - 0.006662
     - 1.501
     - 0.7147
     - 1.32
     - 1.32
   * - ss_cold_hv (crossing)
     - 0.8765
     - 1.32
     - 1.32
     - 0.001515
     - 0.002393
     - 0.01181
     - 1.6
     - 0.7091
     - **3.402e-07** (missed)
     - **3.402e-07** (missed)
   * - ss_hot_hv (crossing)
     - 1
     - 1.32
     - 1.32
     - 0.003075
     - 0.005169
     - 0.007609
     - 1.915
     - 0.88
     - 1.32
     - 1.32
   * - ff_cold_lv (crossing)
     - 0.8301
     - 1.08
     - 1.08
     - 0.001532
     - 0.002445
     - 0.008494
     - 1.455
     - 0.6795
     - **1.526e-06** (missed)
     - **1.526e-06** (missed)
   * - ff_hot_lv (crossing)
     - 0.8861
     - 1.08
     - 1.08
     - 0.003251
     - 0.01224
     - 0.003867
     - 1.58
     - 0.7593
     - 1.08
     - 1.08
   * - ss_cold_bcs (crossing)
     - 0.9154
     - 1.08
     - 1.08
     - 0.001929
     - 0.003137
     - 0.009953
     - 1.69
     - 0.7402
     - **1.403e-07** (missed)
     - **1.415e-07** (missed)
   * - ss_hot_bcs (crossing)
     - 1.056
     - 1.08
     - 1.08
     - 0.00386
     - 0.007726
     - 0.005354
     - 2.012
     - 0.9273
     - 1.08
     - 1.08
   * - ff_cold_wcs (crossing)
     - 0.7911
     - 1.32
     - 1.32
     - 0.001309
     - 0.002104
     - 0.01234
     - 1.396
     - 0.6337
     - **3.583e-06** (missed)
     - **3.583e-06** (missed)
   * - ff_hot_wcs (crossing)
     - 0.8266
     - 1.32
     - 1.32
     - 0.002882
     - 0.007184
     - 0.006662
     - 1.501
     - 0.7147
     - 1.32
     - 1.32
   * - tt_lv (crossing)
     - 0.9153
     - 1.08
     - 1.08
     - 0.002276
     - 0.003645
     - 0.008104
     - 1.637
     - 0.7459
     - 1.08
     - 1.08
   * - tt_hv (crossing)
     - 0.8573
     - 1.32
     - 1.32
     - 0.001922
     - 0.002992
     - 0.009478
     - 1.544
     - 0.7085
     - **3.381e-06** (missed)
     - **3.382e-06** (missed)

.. list-table:: Range of each row
   :header-rows: 1

   * - row
     - limit
     - least at the corners
     - greatest at the corners
     - least at the crossings
     - greatest at the crossings
     - status
   * - delay_junction
     - at least 0, at most 5 ns
     - 0.7911 at ff_cold
     - 1.056 at ss_hot
     - 0.7911 at ff_cold_wcs
     - 1.056 at ss_hot_bcs
     - met
   * - detect_pw
     - at least 0.9 V
     - 1.08 at ss_hot
     - 1.32 at ff_cold
     - 1.08 at ff_hot_lv
     - 1.32 at ss_cold_hv
     - met
   * - detect_nw
     - at least 0.9 V
     - 1.08 at ss_hot
     - 1.32 at ff_cold
     - 1.08 at ff_hot_lv
     - 1.32 at ss_cold_hv
     - met
   * - quiet_pw
     - at least -0.3, at most 0.3 V
     - 0.001309 at ff_cold
     - 0.00386 at ss_hot
     - 0.001309 at ff_cold_wcs
     - 0.00386 at ss_hot_bcs
     - met
   * - quiet_nw
     - at least -0.3, at most 0.3 V
     - 0.002104 at ff_cold
     - 0.007726 at ss_hot
     - 0.002104 at ff_cold_wcs
     - 0.01224 at ff_hot_lv
     - met
   * - quiet_reset
     - at least -0.3, at most 0.3 V
     - 0.005354 at ss_hot
     - 0.01234 at ff_cold
     - 0.003867 at ff_hot_lv
     - 0.01234 at ff_cold_wcs
     - met
   * - delay_pw
     - at least 0, at most 5 ns
     - 1.396 at ff_cold
     - 2.012 at ss_hot
     - 1.396 at ff_cold_wcs
     - 2.012 at ss_hot_bcs
     - met
   * - delay_nw
     - at least 0, at most 5 ns
     - 0.6337 at ff_cold
     - 0.9273 at ss_hot
     - 0.6337 at ff_cold_wcs
     - 0.9273 at ss_hot_bcs
     - met
   * - detect60_pw
     - at least 0.9 V
     - 1.403e-07 at ss_cold
     - 1.32 at ff_hot
     - 1.403e-07 at ss_cold_bcs
     - 1.32 at ss_hot_hv
     - missed (stretch)
   * - detect60_nw
     - at least 0.9 V
     - 1.415e-07 at ss_cold
     - 1.32 at ff_hot
     - 1.415e-07 at ss_cold_bcs
     - 1.32 at ss_hot_hv
     - missed (stretch)

bbics_guard8, the sensor beside guard8 (bench pulse_block)
----------------------------------------------------------

Run by ``bin/terbik crossings`` at commit 314ab1c with uncommitted changes, 119 s on 8 cores (signoff sim exit status 0).

.. list-table:: Worst figure at each corner
   :header-rows: 1

   * - corner
     - detect_pw_block (V)
     - detect_nw_block (V)
     - quiet_pw_block (V)
     - quiet_nw_block (V)
     - quiet_reset_block (V)
     - delay_pw_block (ns)
     - delay_nw_block (ns)
     - delay_junction_block (ns)
     - quiet_active_block (V)
   * - limit
     - at least 0.9
     - at least 0.9
     - at least -0.3, at most 0.3
     - at least -0.3, at most 0.3
     - at least -0.3, at most 0.3
     - at least 0, at most 5
     - at least 0, at most 5
     - at least 0, at most 5
     - at least -0.3, at most 0.3
   * - tt
     - 1.2
     - 1.2
     - 0.005632
     - 0.004962
     - 0.009513
     - 1.044
     - 0.6917
     - 1.819
     - 0.02413
   * - tt_cold
     - 1.2
     - 1.2
     - 0.004509
     - 0.004009
     - 0.01108
     - 0.9008
     - 0.6579
     - 1.776
     - 0.02214
   * - tt_hot
     - 1.2
     - 1.2
     - 0.008684
     - 0.009723
     - 0.006553
     - 1.407
     - 0.7952
     - 1.85
     - 0.03021
   * - ss_cold
     - 1.08
     - 1.08
     - 0.005408
     - 0.004808
     - 0.01091
     - 1.096
     - 0.7041
     - 1.929
     - 0.0239
   * - ss_hot
     - 1.08
     - 1.08
     - 0.01035
     - 0.01125
     - 0.006204
     - 1.807
     - 0.9473
     - 2.099
     - 0.03385
   * - ff_cold
     - 1.32
     - 1.32
     - 0.003982
     - 0.003533
     - 0.0135
     - 0.783
     - 0.5989
     - 1.623
     - 0.02033
   * - ff_hot
     - 1.32
     - 1.32
     - 0.007513
     - 0.009949
     - 0.007558
     - 1.134
     - 0.6849
     - 1.627
     - 0.0273
   * - ss_cold_hv (crossing)
     - 1.32
     - 1.32
     - 0.004477
     - 0.003965
     - 0.01295
     - 0.9743
     - 0.6806
     - 1.869
     - 0.02442
   * - ss_hot_hv (crossing)
     - 1.32
     - 1.32
     - 0.008655
     - 0.008208
     - 0.008679
     - 1.727
     - 0.9065
     - 1.982
     - 0.03337
   * - ff_cold_lv (crossing)
     - 1.08
     - 1.08
     - 0.004595
     - 0.004098
     - 0.009362
     - 0.8817
     - 0.6347
     - 1.685
     - 0.02004
   * - ff_hot_lv (crossing)
     - 1.08
     - 1.08
     - 0.008797
     - 0.015
     - 0.004611
     - 1.213
     - 0.729
     - 1.721
     - 0.02712
   * - ss_cold_bcs (crossing)
     - 1.08
     - 1.08
     - 0.005408
     - 0.004808
     - 0.01091
     - 1.096
     - 0.7041
     - 1.929
     - 0.0239
   * - ss_hot_bcs (crossing)
     - 1.08
     - 1.08
     - 0.01035
     - 0.01125
     - 0.006204
     - 1.807
     - 0.9473
     - 2.099
     - 0.03385
   * - ff_cold_wcs (crossing)
     - 1.32
     - 1.32
     - 0.003982
     - 0.003533
     - 0.0135
     - 0.783
     - 0.5989
     - 1.623
     - 0.02033
   * - ff_hot_wcs (crossing)
     - 1.32
     - 1.32
     - 0.007513
     - 0.009949
     - 0.007558
     - 1.134
     - 0.6849
     - 1.627
     - 0.0273
   * - tt_lv (crossing)
     - 1.08
     - 1.08
     - 0.00626
     - 0.005636
     - 0.008935
     - 1.114
     - 0.7127
     - 1.874
     - 0.02408
   * - tt_hv (crossing)
     - 1.32
     - 1.32
     - 0.005323
     - 0.004676
     - 0.01048
     - 1.003
     - 0.6794
     - 1.788
     - 0.02437

.. list-table:: Range of each row
   :header-rows: 1

   * - row
     - limit
     - least at the corners
     - greatest at the corners
     - least at the crossings
     - greatest at the crossings
     - status
   * - detect_pw_block
     - at least 0.9 V
     - 1.08 at ss_hot
     - 1.32 at ff_cold
     - 1.08 at ff_hot_lv
     - 1.32 at ss_cold_hv
     - met
   * - detect_nw_block
     - at least 0.9 V
     - 1.08 at ss_hot
     - 1.32 at ff_cold
     - 1.08 at ff_hot_lv
     - 1.32 at ss_cold_hv
     - met
   * - quiet_pw_block
     - at least -0.3, at most 0.3 V
     - 0.003982 at ff_cold
     - 0.01035 at ss_hot
     - 0.003982 at ff_cold_wcs
     - 0.01035 at ss_hot_bcs
     - met
   * - quiet_nw_block
     - at least -0.3, at most 0.3 V
     - 0.003533 at ff_cold
     - 0.01125 at ss_hot
     - 0.003533 at ff_cold_wcs
     - 0.015 at ff_hot_lv
     - met
   * - quiet_reset_block
     - at least -0.3, at most 0.3 V
     - 0.006204 at ss_hot
     - 0.0135 at ff_cold
     - 0.004611 at ff_hot_lv
     - 0.0135 at ff_cold_wcs
     - met
   * - delay_pw_block
     - at least 0, at most 5 ns
     - 0.783 at ff_cold
     - 1.807 at ss_hot
     - 0.783 at ff_cold_wcs
     - 1.807 at ss_hot_bcs
     - met
   * - delay_nw_block
     - at least 0, at most 5 ns
     - 0.5989 at ff_cold
     - 0.9473 at ss_hot
     - 0.5989 at ff_cold_wcs
     - 0.9473 at ss_hot_bcs
     - met
   * - delay_junction_block
     - at least 0, at most 5 ns
     - 1.623 at ff_cold
     - 2.099 at ss_hot
     - 1.623 at ff_cold_wcs
     - 2.099 at ss_hot_bcs
     - met
   * - quiet_active_block
     - at least -0.3, at most 0.3 V
     - 0.02033 at ff_cold
     - 0.03385 at ss_hot
     - 0.02004 at ff_cold_lv
     - 0.03385 at ss_hot_bcs
     - met

bbics_guard32, the sensor beside guard32 (bench pulse_guard32)
--------------------------------------------------------------

Run by ``bin/terbik crossings`` at commit 314ab1c with uncommitted changes, 525 s on 8 cores (signoff sim exit status 1).

.. list-table:: Worst figure at each corner
   :header-rows: 1

   * - corner
     - detect_pw_guard32 (V)
     - detect_nw_guard32 (V)
     - quiet_pw_guard32 (V)
     - quiet_nw_guard32 (V)
     - quiet_reset_guard32 (V)
     - delay_pw_guard32 (ns)
     - delay_nw_guard32 (ns)
     - delay_junction_guard32 (ns)
     - quiet_active_guard32 (V)
   * - limit
     - at least 0.9
     - at least 0.9
     - at least -0.3, at most 0.3
     - at least -0.3, at most 0.3
     - at least -0.3, at most 0.3
     - at least 0, at most 5
     - at least 0, at most 5
     - at least 0, at most 5
     - at least -0.3, at most 0.3
   * - tt
     - 1.2
     - 1.2
     - 0.002777
     - 0.002612
     - 0.007866
     - 1.106
     - 1.284
     - 4.047
     - 0.04065
   * - tt_cold
     - 1.2
     - 1.2
     - 0.002073
     - 0.001957
     - 0.00948
     - 1.073
     - 1.252
     - 4.43
     - 0.03844
   * - tt_hot
     - 1.2
     - 1.2
     - 0.004088
     - 0.006716
     - 0.005071
     - 1.118
     - 1.281
     - 3.633
     - 0.04872
   * - ss_cold
     - 1.08
     - 1.08
     - 0.002607
     - 0.002438
     - 0.00915
     - 1.24
     - 1.343
     - 4.789
     - 0.03981
   * - ss_hot
     - 1.08
     - 1.08
     - 0.005179
     - 0.006524
     - 0.004627
     - 1.337
     - 1.481
     - 4.203
     - 0.0493
   * - ff_cold
     - 1.32
     - 1.32
     - 0.001849
     - 0.001732
     - 0.01164
     - 0.9542
     - 1.158
     - 3.939
     - 0.0365
   * - ff_hot
     - 1.32
     - 1.32
     - 0.003829
     - 0.008742
     - 0.005914
     - 0.9762
     - 1.127
     - 3.084
     - 0.05627
   * - ss_cold_hv (crossing)
     - 1.32
     - 1.32
     - 0.00206
     - 0.001946
     - 0.01116
     - 1.12
     - 1.326
     - 4.811
     - 0.04243
   * - ss_hot_hv (crossing)
     - 1.32
     - 1.32
     - 0.004134
     - 0.004647
     - 0.006956
     - 1.202
     - 1.444
     - 4.055
     - 0.05369
   * - ff_cold_lv (crossing)
     - 1.08
     - 1.08
     - 0.002123
     - 0.002008
     - 0.007964
     - 1.028
     - 1.185
     - 3.995
     - 0.03488
   * - ff_hot_lv (crossing)
     - 1.08
     - 1.08
     - 0.00455
     - 0.01305
     - 0.003193
     - 1.077
     - 1.171
     - 3.214
     - **1.091** (missed)
   * - ss_cold_bcs (crossing)
     - 1.08
     - 1.08
     - 0.002607
     - 0.002438
     - 0.00915
     - 1.24
     - 1.343
     - 4.789
     - 0.03981
   * - ss_hot_bcs (crossing)
     - 1.08
     - 1.08
     - 0.005179
     - 0.006524
     - 0.004627
     - 1.337
     - 1.481
     - 4.203
     - 0.0493
   * - ff_cold_wcs (crossing)
     - 1.32
     - 1.32
     - 0.001849
     - 0.001732
     - 0.01164
     - 0.9542
     - 1.158
     - 3.939
     - 0.0365
   * - ff_hot_wcs (crossing)
     - 1.32
     - 1.32
     - 0.003829
     - 0.008742
     - 0.005914
     - 0.9762
     - 1.127
     - 3.084
     - 0.05627
   * - tt_lv (crossing)
     - 1.08
     - 1.08
     - 0.003026
     - 0.00285
     - 0.007453
     - 1.186
     - 1.309
     - 4.086
     - 0.03924
   * - tt_hv (crossing)
     - 1.32
     - 1.32
     - 0.002583
     - 0.00243
     - 0.00888
     - 1.071
     - 1.271
     - 4.012
     - 0.04204

.. list-table:: Range of each row
   :header-rows: 1

   * - row
     - limit
     - least at the corners
     - greatest at the corners
     - least at the crossings
     - greatest at the crossings
     - status
   * - detect_pw_guard32
     - at least 0.9 V
     - 1.08 at ss_hot
     - 1.32 at ff_cold
     - 1.08 at ff_hot_lv
     - 1.32 at ss_cold_hv
     - met
   * - detect_nw_guard32
     - at least 0.9 V
     - 1.08 at ss_hot
     - 1.32 at ff_cold
     - 1.08 at ff_hot_lv
     - 1.32 at tt_hv
     - met
   * - quiet_pw_guard32
     - at least -0.3, at most 0.3 V
     - 0.001849 at ff_cold
     - 0.005179 at ss_hot
     - 0.001849 at ff_cold_wcs
     - 0.005179 at ss_hot_bcs
     - met
   * - quiet_nw_guard32
     - at least -0.3, at most 0.3 V
     - 0.001732 at ff_cold
     - 0.008742 at ff_hot
     - 0.001732 at ff_cold_wcs
     - 0.01305 at ff_hot_lv
     - met
   * - quiet_reset_guard32
     - at least -0.3, at most 0.3 V
     - 0.004627 at ss_hot
     - 0.01164 at ff_cold
     - 0.003193 at ff_hot_lv
     - 0.01164 at ff_cold_wcs
     - met
   * - delay_pw_guard32
     - at least 0, at most 5 ns
     - 0.9542 at ff_cold
     - 1.337 at ss_hot
     - 0.9542 at ff_cold_wcs
     - 1.337 at ss_hot_bcs
     - met
   * - delay_nw_guard32
     - at least 0, at most 5 ns
     - 1.127 at ff_hot
     - 1.481 at ss_hot
     - 1.127 at ff_hot_wcs
     - 1.481 at ss_hot_bcs
     - met
   * - delay_junction_guard32
     - at least 0, at most 5 ns
     - 3.084 at ff_hot
     - 4.789 at ss_cold
     - 3.084 at ff_hot_wcs
     - 4.811 at ss_cold_hv
     - met
   * - quiet_active_guard32
     - at least -0.3, at most 0.3 V
     - 0.0365 at ff_cold
     - 0.05627 at ff_hot
     - 0.03488 at ff_cold_lv
     - 1.091 at ff_hot_lv
     - missed

dff, the flip-flop of the guarded regions (function bench)
----------------------------------------------------------

Run by ``bin/terbik crossings`` at commit 314ab1c with uncommitted changes, 6 s on 8 cores (signoff sim exit status 0).

.. list-table:: Worst figure at each corner
   :header-rows: 1

   * - corner
     - dff_function
     - t_rise_ns
     - t_fall_ns
   * - limit
     - at least 0, at most 0
     - greatest over the runs
     - greatest over the runs
   * - tt
     - 0
     - 0.5235
     - 0.4656
   * - tt_cold
     - 0
     - 0.5168
     - 0.4601
   * - tt_hot
     - 0
     - 0.5339
     - 0.4734
   * - ss_cold
     - 0
     - 0.8931
     - 0.7992
   * - ss_hot
     - 0
     - 0.8651
     - 0.7696
   * - ff_cold
     - 0
     - 0.3384
     - 0.2969
   * - ff_hot
     - 0
     - 0.3669
     - 0.3228
   * - ss_cold_hv (crossing)
     - 0
     - 0.5124
     - 0.4622
   * - ss_hot_hv (crossing)
     - 0
     - 0.5589
     - 0.5003
   * - ff_cold_lv (crossing)
     - 0
     - 0.5168
     - 0.4503
   * - ff_hot_lv (crossing)
     - 0
     - 0.5104
     - 0.4458
   * - ss_cold_bcs (crossing)
     - 0
     - 0.8931
     - 0.7992
   * - ss_hot_bcs (crossing)
     - 0
     - 0.8651
     - 0.7696
   * - ff_cold_wcs (crossing)
     - 0
     - 0.3384
     - 0.2969
   * - ff_hot_wcs (crossing)
     - 0
     - 0.3669
     - 0.3228
   * - tt_lv (crossing)
     - 0
     - 0.6697
     - 0.594
   * - tt_hv (crossing)
     - 0
     - 0.4313
     - 0.3844

.. list-table:: Range of each row
   :header-rows: 1

   * - row
     - limit
     - least at the corners
     - greatest at the corners
     - least at the crossings
     - greatest at the crossings
     - status
   * - dff_function
     - at least 0, at most 0
     - 0 at tt
     - 0 at ff_hot
     - 0 at ss_cold_hv
     - 0 at tt_hv
     - met

rdsense, the read path (bench read, 50 samples at every corner)
---------------------------------------------------------------

Run by ``bin/terbik crossings`` at commit 314ab1c with uncommitted changes, 146 s on 8 cores (signoff sim exit status 0).

.. list-table:: Worst figure at each corner
   :header-rows: 1

   * - corner
     - read_ap_ss_hot_mc
     - read_p_ss_hot_mc
     - read_ap
     - read_ap_mc
     - read_p
     - read_p_mc
     - read_time (ns)
     - dv_ap_mv
     - dv_p_mv
     - t_read_ns
   * - limit
     - at least 1
     - at least 1
     - at least 1
     - at least 1
     - at least 1
     - at least 1
     - at least 0, at most 5
     - least over the runs
     - least over the runs
     - greatest over the runs
   * - tt
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.341
     - 1199
     - 1200
     - 1.488
   * - tt_cold
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.344
     - 1200
     - 1200
     - 1.511
   * - tt_hot
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.353
     - 1198
     - 1199
     - 1.723
   * - ss_cold
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.527
     - 1079
     - 1080
     - 1.92
   * - ss_hot
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.509
     - 1076
     - 1078
     - 1.745
   * - ff_cold
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.254
     - 1320
     - 1320
     - 1.354
   * - ff_hot
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.281
     - 1317
     - 1319
     - 1.655
   * - ss_cold_hv (crossing)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.365
     - 1320
     - 1320
     - 1.563
   * - ss_hot_hv (crossing)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.374
     - 1318
     - 1319
     - 1.521
   * - ff_cold_lv (crossing)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.325
     - 1079
     - 1080
     - 1.469
   * - ff_hot_lv (crossing)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.335
     - 1076
     - 1078
     - 1.862
   * - ss_cold_bcs (crossing)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.485
     - 1079
     - 1080
     - 1.784
   * - ss_hot_bcs (crossing)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.487
     - 1076
     - 1078
     - 1.935
   * - ff_cold_wcs (crossing)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.272
     - 1320
     - 1320
     - 1.393
   * - ff_hot_wcs (crossing)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.293
     - 1318
     - 1319
     - 1.562
   * - tt_lv (crossing)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.399
     - 1079
     - 1080
     - 1.59
   * - tt_hv (crossing)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1.302
     - 1319
     - 1320
     - 1.424

.. list-table:: Range of each row
   :header-rows: 1

   * - row
     - limit
     - least at the corners
     - greatest at the corners
     - least at the crossings
     - greatest at the crossings
     - status
   * - read_ap_ss_hot_mc
     - at least 1
     - 1 at tt
     - 1 at ff_hot
     - 1 at ss_cold_hv
     - 1 at tt_hv
     - met
   * - read_p_ss_hot_mc
     - at least 1
     - 1 at tt
     - 1 at ff_hot
     - 1 at ss_cold_hv
     - 1 at tt_hv
     - met
   * - read_ap
     - at least 1
     - 1 at tt
     - 1 at ff_hot
     - 1 at ss_cold_hv
     - 1 at tt_hv
     - met
   * - read_ap_mc
     - at least 1
     - 1 at tt
     - 1 at ff_hot
     - 1 at ss_cold_hv
     - 1 at tt_hv
     - met
   * - read_p
     - at least 1
     - 1 at tt
     - 1 at ff_hot
     - 1 at ss_cold_hv
     - 1 at tt_hv
     - met
   * - read_p_mc
     - at least 1
     - 1 at tt
     - 1 at ff_hot
     - 1 at ss_cold_hv
     - 1 at tt_hv
     - met
   * - read_time
     - at least 0, at most 5 ns
     - 1.254 at ff_cold
     - 1.527 at ss_cold
     - 1.272 at ff_cold_wcs
     - 1.487 at ss_hot_bcs
     - met

Threshold envelope
------------------

Run by ``bin/terbik crossings`` at commit 314ab1c with uncommitted changes, 67 s on 8 cores (signoff sim exit status 0). Each threshold is the smallest 60 ns pulse that sets the flag, bisected on the extracted bbics with the bench loads, and the hand figure is the model of the sizing with the process parameters of that corner or crossing (design/process.tcl and design/process_crossings.tcl, written by ``bin/terbik process`` and ``bin/terbik process --crossings``).

Over the specification's corners the P-well threshold spans 33.3 to 102.3 uA and the N-well threshold 36.2 to 93.1 uA. Over the crossings they span 28.3 to 102.3 uA and 33.7 to 93.1 uA.

.. image:: crossings_thresholds.png
   :alt: thresholds of both wells at every corner and crossing

.. list-table:: Thresholds (uA) and the hand model's distance from the bisection (%)
   :header-rows: 1

   * - corner
     - PW, bisected
     - PW, hand
     - PW, hand error
     - NW, bisected
     - NW, hand
     - NW, hand error
   * - tt
     - 64.6
     - 64.2
     - -0.6
     - 62.7
     - 69.8
     - +11.3
   * - tt_cold
     - 87.5
     - 86.8
     - -0.8
     - 79.9
     - 86.1
     - +7.8
   * - tt_hot
     - 37.5
     - 40.5
     - +8.1
     - 41.9
     - 50.8
     - +21.1
   * - ss_cold
     - 63.9
     - 62.9
     - -1.6
     - 61.3
     - 63.8
     - +4.0
   * - ss_hot
     - 33.3
     - 31.7
     - -4.8
     - 36.2
     - 39.0
     - +7.7
   * - ff_cold
     - 102.3
     - 105.3
     - +2.9
     - 93.1
     - 106.5
     - +14.4
   * - ff_hot
     - 36.3
     - 48.1
     - +32.4
     - 43.4
     - 61.5
     - +41.7
   * - ss_cold_hv (crossing)
     - 92.6
     - 96.5
     - +4.2
     - 92.8
     - 98.8
     - +6.5
   * - ss_hot_hv (crossing)
     - 45.5
     - 48.4
     - +6.4
     - 50.4
     - 58.2
     - +15.4
   * - ff_cold_lv (crossing)
     - 77.6
     - 74.4
     - -4.1
     - 68.9
     - 75.4
     - +9.4
   * - ff_hot_lv (crossing)
     - 28.3
     - 32.7
     - +15.6
     - 33.7
     - 43.7
     - +29.8
   * - ss_cold_bcs (crossing)
     - 63.9
     - 62.9
     - -1.6
     - 61.3
     - 63.8
     - +4.0
   * - ss_hot_bcs (crossing)
     - 33.3
     - 31.7
     - -4.8
     - 36.2
     - 39.0
     - +7.7
   * - ff_cold_wcs (crossing)
     - 102.3
     - 105.3
     - +2.9
     - 93.1
     - 106.5
     - +14.4
   * - ff_hot_wcs (crossing)
     - 36.3
     - 48.1
     - +32.4
     - 43.4
     - 61.5
     - +41.7
   * - tt_lv (crossing)
     - 54.5
     - 51.9
     - -4.7
     - 52.1
     - 56.5
     - +8.4
   * - tt_hv (crossing)
     - 74.3
     - 76.8
     - +3.5
     - 72.6
     - 82.7
     - +14.0

Misses
------

These rows miss their limits:

- stretch row detect60_pw at tt: 2.47e-06 V (at least 0.9)
- stretch row detect60_pw at tt_cold: 7.365e-07 V (at least 0.9)
- stretch row detect60_pw at ss_cold: 1.403e-07 V (at least 0.9)
- stretch row detect60_pw at ff_cold: 3.583e-06 V (at least 0.9)
- stretch row detect60_pw at ss_cold_hv: 3.402e-07 V (at least 0.9)
- stretch row detect60_pw at ff_cold_lv: 1.526e-06 V (at least 0.9)
- stretch row detect60_pw at ss_cold_bcs: 1.403e-07 V (at least 0.9)
- stretch row detect60_pw at ff_cold_wcs: 3.583e-06 V (at least 0.9)
- stretch row detect60_pw at tt_hv: 3.381e-06 V (at least 0.9)
- stretch row detect60_nw at tt: 2.473e-06 V (at least 0.9)
- stretch row detect60_nw at tt_cold: 7.365e-07 V (at least 0.9)
- stretch row detect60_nw at ss_cold: 1.415e-07 V (at least 0.9)
- stretch row detect60_nw at ff_cold: 3.583e-06 V (at least 0.9)
- stretch row detect60_nw at ss_cold_hv: 3.402e-07 V (at least 0.9)
- stretch row detect60_nw at ff_cold_lv: 1.526e-06 V (at least 0.9)
- stretch row detect60_nw at ss_cold_bcs: 1.415e-07 V (at least 0.9)
- stretch row detect60_nw at ff_cold_wcs: 3.583e-06 V (at least 0.9)
- stretch row detect60_nw at tt_hv: 3.382e-06 V (at least 0.9)
- row quiet_active_guard32 at ff_hot_lv: 1.091 V (at least -0.3, at most 0.3)

Every run gave its figures, and none voided.

Not run: the skewed process corners (sf, fs), which the specification does not name; the sensor's mismatch at the crossings; the sensor's hold, static and region benches, and the laser map, at the crossings.
