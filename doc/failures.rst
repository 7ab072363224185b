=======================
Vanext design failures
=======================

Each design failure met while building the slice is kept here with its cause
and its fix, in the order it was met.

.. list-table:: Failures and fixes
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
