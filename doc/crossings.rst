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

The run of this section (``make crossings`` on the sources of the commit that
brought the start-up bench's step limit, with the extracted core) met every row at
every crossing. An earlier run, with the single 20 um start-up pull-up, stopped the
``startup`` bench's 1 us ramp at ``ff_passives_wcs`` at 0.86 us with "timestep too
small" at node ``vbn``; the bench now keeps its largest step under a hundredth of the
ramp (Design notes, *Start-up run stopped at vbn on the 1 us ramp*), and that crossing
settles 0.53 us after the ramp at 34.7 uA. ``ref_settle`` is met there with the least
margin, 87.6 us against 100 us. The table lists every row's figure at each crossing.

.. results: written by scripts/crossings.py, do not edit

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Value
     - Unit
   * - ``clock_edges``
     - cold_slow
     - 1.467
     - ns
   * - ``clock_edges``
     - fast_hot_low
     - 1.568
     - ns
   * - ``clock_edges``
     - ff_passives_wcs
     - 1.036
     - ns
   * - ``clock_edges``
     - ss_high_vdd_low_dig
     - 1.376
     - ns
   * - ``clock_edges``
     - ss_passives_bcs
     - 1.402
     - ns
   * - ``clock_excursion``
     - cold_slow
     - 121.235
     - mV
   * - ``clock_excursion``
     - fast_hot_low
     - 75.4204
     - mV
   * - ``clock_excursion``
     - ff_passives_wcs
     - 104.484
     - mV
   * - ``clock_excursion``
     - ss_high_vdd_low_dig
     - 121.609
     - mV
   * - ``clock_excursion``
     - ss_passives_bcs
     - 124.832
     - mV
   * - ``clock_lag_max``
     - cold_slow
     - 5.133
     - ns
   * - ``clock_lag_max``
     - fast_hot_low
     - 5.671
     - ns
   * - ``clock_lag_max``
     - ff_passives_wcs
     - 3.665
     - ns
   * - ``clock_lag_max``
     - ss_high_vdd_low_dig
     - 4.716
     - ns
   * - ``clock_lag_max``
     - ss_passives_bcs
     - 5.003
     - ns
   * - ``clock_lag_min``
     - cold_slow
     - 5.087
     - ns
   * - ``clock_lag_min``
     - fast_hot_low
     - 5.488
     - ns
   * - ``clock_lag_min``
     - ff_passives_wcs
     - 3.616
     - ns
   * - ``clock_lag_min``
     - ss_high_vdd_low_dig
     - 4.581
     - ns
   * - ``clock_lag_min``
     - ss_passives_bcs
     - 4.953
     - ns
   * - ``clock_nonoverlap_max``
     - cold_slow
     - 8.713
     - ns
   * - ``clock_nonoverlap_max``
     - fast_hot_low
     - 9.993
     - ns
   * - ``clock_nonoverlap_max``
     - ff_passives_wcs
     - 5.851
     - ns
   * - ``clock_nonoverlap_max``
     - ss_high_vdd_low_dig
     - 8.111
     - ns
   * - ``clock_nonoverlap_max``
     - ss_passives_bcs
     - 8.673
     - ns
   * - ``clock_nonoverlap_min``
     - cold_slow
     - 8.7
     - ns
   * - ``clock_nonoverlap_min``
     - fast_hot_low
     - 9.992
     - ns
   * - ``clock_nonoverlap_min``
     - ff_passives_wcs
     - 5.837
     - ns
   * - ``clock_nonoverlap_min``
     - ss_high_vdd_low_dig
     - 8.109
     - ns
   * - ``clock_nonoverlap_min``
     - ss_passives_bcs
     - 8.668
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
     - 99.6336
     - kHz
   * - ``f3db``
     - fast_hot_low
     - 99.6018
     - kHz
   * - ``f3db``
     - ff_passives_wcs
     - 100.431
     - kHz
   * - ``f3db``
     - ss_high_vdd_low_dig
     - 100.506
     - kHz
   * - ``f3db``
     - ss_passives_bcs
     - 99.6357
     - kHz
   * - ``gain``
     - cold_slow
     - 0.0770028
     - dB
   * - ``gain``
     - fast_hot_low
     - 0.0929343
     - dB
   * - ``gain``
     - ff_passives_wcs
     - -0.0802741
     - dB
   * - ``gain``
     - ss_high_vdd_low_dig
     - -0.0926374
     - dB
   * - ``gain``
     - ss_passives_bcs
     - 0.0782332
     - dB
   * - ``gain_typ``
     - cold_slow
     - 0.0770028
     - dB
   * - ``gain_typ``
     - fast_hot_low
     - 0.0929343
     - dB
   * - ``gain_typ``
     - ff_passives_wcs
     - -0.0802741
     - dB
   * - ``gain_typ``
     - ss_high_vdd_low_dig
     - -0.0926374
     - dB
   * - ``gain_typ``
     - ss_passives_bcs
     - 0.0782332
     - dB
   * - ``ota_gain``
     - cold_slow
     - 75.1466
     - dB
   * - ``ota_gain``
     - fast_hot_low
     - 77.6873
     - dB
   * - ``ota_gain``
     - ff_passives_wcs
     - 70.5151
     - dB
   * - ``ota_gain``
     - ss_high_vdd_low_dig
     - 70.6694
     - dB
   * - ``ota_gain``
     - ss_passives_bcs
     - 75.528
     - dB
   * - ``ota_gbw``
     - cold_slow
     - 18.5065
     - MHz
   * - ``ota_gbw``
     - fast_hot_low
     - 18.9592
     - MHz
   * - ``ota_gbw``
     - ff_passives_wcs
     - 17.8108
     - MHz
   * - ``ota_gbw``
     - ss_high_vdd_low_dig
     - 18.6854
     - MHz
   * - ``ota_gbw``
     - ss_passives_bcs
     - 22.333
     - MHz
   * - ``ref_settle``
     - cold_slow
     - 76.9504
     - us
   * - ``ref_settle``
     - fast_hot_low
     - 70.7025
     - us
   * - ``ref_settle``
     - ff_passives_wcs
     - 87.5766
     - us
   * - ``ref_settle``
     - ss_high_vdd_low_dig
     - 81.0257
     - us
   * - ``ref_settle``
     - ss_passives_bcs
     - 62.8578
     - us
   * - ``startup_current``
     - cold_slow ramp_us=1
     - 32.767
     - uA
   * - ``startup_current``
     - cold_slow ramp_us=1000
     - 32.767
     - uA
   * - ``startup_current``
     - fast_hot_low ramp_us=1
     - 55.8719
     - uA
   * - ``startup_current``
     - fast_hot_low ramp_us=1000
     - 55.8719
     - uA
   * - ``startup_current``
     - ff_passives_wcs ramp_us=1
     - 34.7052
     - uA
   * - ``startup_current``
     - ff_passives_wcs ramp_us=1000
     - 34.7052
     - uA
   * - ``startup_current``
     - ss_high_vdd_low_dig ramp_us=1
     - 34.9004
     - uA
   * - ``startup_current``
     - ss_high_vdd_low_dig ramp_us=1000
     - 34.9004
     - uA
   * - ``startup_current``
     - ss_passives_bcs ramp_us=1
     - 43.332
     - uA
   * - ``startup_current``
     - ss_passives_bcs ramp_us=1000
     - 43.332
     - uA
   * - ``startup_time``
     - cold_slow ramp_us=1
     - 0.481027
     - us
   * - ``startup_time``
     - cold_slow ramp_us=1000
     - 0.0
     - us
   * - ``startup_time``
     - fast_hot_low ramp_us=1
     - 0.455169
     - us
   * - ``startup_time``
     - fast_hot_low ramp_us=1000
     - 0.0
     - us
   * - ``startup_time``
     - ff_passives_wcs ramp_us=1
     - 0.534779
     - us
   * - ``startup_time``
     - ff_passives_wcs ramp_us=1000
     - 0.0
     - us
   * - ``startup_time``
     - ss_high_vdd_low_dig ramp_us=1
     - 0.507141
     - us
   * - ``startup_time``
     - ss_high_vdd_low_dig ramp_us=1000
     - 0.0
     - us
   * - ``startup_time``
     - ss_passives_bcs ramp_us=1
     - 0.369534
     - us
   * - ``startup_time``
     - ss_passives_bcs ramp_us=1000
     - 0.0
     - us
