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

.. results: written by scripts/crossings.py, do not edit
