Crossings
=========

The sign-off corners pair slow transistors with the low supply, cold or hot, and fast
transistors with the high supply and cold. The specification's ranges also allow the
pairings below, so each block's shortest bench is run once at each of them, outside CI,
with ``make crossings`` (``scripts/crossings.py``, which runs ``signoff sim`` on a
configuration under ``build/crossings`` that holds the sign-off's benches and rows with
these crossings as its corners). The benches are ``clkgen``, ``ota``, ``startup``,
``ref``, ``cv`` and, for the whole filter, ``f3db``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temperature
     - Passives
     - vdd_dig
   * - ``cold_slow``
     - ss
     - 3.0 V
     - -40 C
     - wcs
     - 1.08 V
   * - ``fast_hot_low``
     - ff
     - 3.0 V
     - 105 C
     - bcs
     - 1.08 V
   * - ``ss_passives_bcs``
     - ss
     - 3.0 V
     - -40 C
     - bcs
     - 1.08 V
   * - ``ff_passives_wcs``
     - ff
     - 3.6 V
     - -40 C
     - wcs
     - 1.32 V
   * - ``ss_high_vdd_low_dig``
     - ss
     - 3.6 V
     - -40 C
     - wcs
     - 1.08 V

Results
-------

The run of this section (``make crossings`` on the committed sources, with the
extracted core) met every row at every crossing but one: ``startup`` with the 1 us
ramp at ``ff_passives_wcs`` stopped at 0.86 us with "timestep too small" at node
``vbn`` of the bias, so that crossing gives no start-up figure. The 1 ms ramp there
settled. That case stands in ``signoff/pending`` as ``crossing_startup`` until the
bias is mended. ``ref_settle`` is met there with the least margin, 90.9 us against
100 us. The table lists every row's figure at each crossing.

.. results: written by scripts/crossings.py, do not edit

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Value
     - Unit
   * - ``clock_edges``
     - cold_slow
     - 1.351
     - ns
   * - ``clock_edges``
     - fast_hot_low
     - 1.484
     - ns
   * - ``clock_edges``
     - ff_passives_wcs
     - 0.962
     - ns
   * - ``clock_edges``
     - ss_high_vdd_low_dig
     - 1.272
     - ns
   * - ``clock_edges``
     - ss_passives_bcs
     - 1.311
     - ns
   * - ``clock_excursion``
     - cold_slow
     - 143.407
     - mV
   * - ``clock_excursion``
     - fast_hot_low
     - 87.4729
     - mV
   * - ``clock_excursion``
     - ff_passives_wcs
     - 108.126
     - mV
   * - ``clock_excursion``
     - ss_high_vdd_low_dig
     - 143.917
     - mV
   * - ``clock_excursion``
     - ss_passives_bcs
     - 143.407
     - mV
   * - ``clock_lag_max``
     - cold_slow
     - 4.836
     - ns
   * - ``clock_lag_max``
     - fast_hot_low
     - 5.432
     - ns
   * - ``clock_lag_max``
     - ff_passives_wcs
     - 3.481
     - ns
   * - ``clock_lag_max``
     - ss_high_vdd_low_dig
     - 4.435
     - ns
   * - ``clock_lag_max``
     - ss_passives_bcs
     - 4.76
     - ns
   * - ``clock_lag_min``
     - cold_slow
     - 4.757
     - ns
   * - ``clock_lag_min``
     - fast_hot_low
     - 5.23
     - ns
   * - ``clock_lag_min``
     - ff_passives_wcs
     - 3.415
     - ns
   * - ``clock_lag_min``
     - ss_high_vdd_low_dig
     - 4.334
     - ns
   * - ``clock_lag_min``
     - ss_passives_bcs
     - 4.685
     - ns
   * - ``clock_nonoverlap_max``
     - cold_slow
     - 8.522
     - ns
   * - ``clock_nonoverlap_max``
     - fast_hot_low
     - 9.866
     - ns
   * - ``clock_nonoverlap_max``
     - ff_passives_wcs
     - 5.755
     - ns
   * - ``clock_nonoverlap_max``
     - ss_high_vdd_low_dig
     - 7.966
     - ns
   * - ``clock_nonoverlap_max``
     - ss_passives_bcs
     - 8.519
     - ns
   * - ``clock_nonoverlap_min``
     - cold_slow
     - 8.518
     - ns
   * - ``clock_nonoverlap_min``
     - fast_hot_low
     - 9.863
     - ns
   * - ``clock_nonoverlap_min``
     - ff_passives_wcs
     - 5.74
     - ns
   * - ``clock_nonoverlap_min``
     - ss_high_vdd_low_dig
     - 7.965
     - ns
   * - ``clock_nonoverlap_min``
     - ss_passives_bcs
     - 8.519
     - ns
   * - ``cv_coefficient_high``
     - cold_slow
     - 0.983447
     - 
   * - ``cv_coefficient_high``
     - fast_hot_low
     - 1.02458
     - 
   * - ``cv_coefficient_high``
     - ff_passives_wcs
     - 1.02458
     - 
   * - ``cv_coefficient_high``
     - ss_high_vdd_low_dig
     - 0.983447
     - 
   * - ``cv_coefficient_high``
     - ss_passives_bcs
     - 0.983447
     - 
   * - ``cv_coefficient_low``
     - cold_slow
     - 0.916786
     - 
   * - ``cv_coefficient_low``
     - fast_hot_low
     - 0.946197
     - 
   * - ``cv_coefficient_low``
     - ff_passives_wcs
     - 0.946197
     - 
   * - ``cv_coefficient_low``
     - ss_high_vdd_low_dig
     - 0.916786
     - 
   * - ``cv_coefficient_low``
     - ss_passives_bcs
     - 0.916786
     - 
   * - ``f3db``
     - cold_slow
     - 99.6839
     - kHz
   * - ``f3db``
     - fast_hot_low
     - 99.5988
     - kHz
   * - ``f3db``
     - ff_passives_wcs
     - 100.17
     - kHz
   * - ``f3db``
     - ss_high_vdd_low_dig
     - 100.326
     - kHz
   * - ``f3db``
     - ss_passives_bcs
     - 99.6649
     - kHz
   * - ``gain``
     - cold_slow
     - 0.0557159
     - dB
   * - ``gain``
     - fast_hot_low
     - 0.0881739
     - dB
   * - ``gain``
     - ff_passives_wcs
     - -0.0290018
     - dB
   * - ``gain``
     - ss_high_vdd_low_dig
     - -0.0372869
     - dB
   * - ``gain``
     - ss_passives_bcs
     - 0.0557033
     - dB
   * - ``gain_typ``
     - cold_slow
     - 0.0557159
     - dB
   * - ``gain_typ``
     - fast_hot_low
     - 0.0881739
     - dB
   * - ``gain_typ``
     - ff_passives_wcs
     - -0.0290018
     - dB
   * - ``gain_typ``
     - ss_high_vdd_low_dig
     - -0.0372869
     - dB
   * - ``gain_typ``
     - ss_passives_bcs
     - 0.0557033
     - dB
   * - ``ota_gain``
     - cold_slow
     - 75.0468
     - dB
   * - ``ota_gain``
     - fast_hot_low
     - 77.5384
     - dB
   * - ``ota_gain``
     - ff_passives_wcs
     - 70.3842
     - dB
   * - ``ota_gain``
     - ss_high_vdd_low_dig
     - 70.534
     - dB
   * - ``ota_gain``
     - ss_passives_bcs
     - 75.4552
     - dB
   * - ``ota_gbw``
     - cold_slow
     - 18.5054
     - MHz
   * - ``ota_gbw``
     - fast_hot_low
     - 18.9617
     - MHz
   * - ``ota_gbw``
     - ff_passives_wcs
     - 17.8101
     - MHz
   * - ``ota_gbw``
     - ss_high_vdd_low_dig
     - 18.6852
     - MHz
   * - ``ota_gbw``
     - ss_passives_bcs
     - 22.3334
     - MHz
   * - ``ref_settle``
     - cold_slow
     - 79.9399
     - us
   * - ``ref_settle``
     - fast_hot_low
     - 72.5589
     - us
   * - ``ref_settle``
     - ff_passives_wcs
     - 90.8623
     - us
   * - ``ref_settle``
     - ss_high_vdd_low_dig
     - 83.5791
     - us
   * - ``ref_settle``
     - ss_passives_bcs
     - 65.3488
     - us
