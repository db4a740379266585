.. Written by scripts/datasheet.tcl from build/signoff/tolsar_core/spec/values.csv.

Figures from the same run, signoff/tolsar_core.toml, on the extracted core alone.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Status
   * - msb_decision
     - at most 18 ns
     - 
     - 2.83
     - 
     - extracted core
     - met
   * - inner_wiring
     - at most 5 fF
     - 7.181
     - 
     - 
     - extracted core
     - open (signoff/pending)
   * - pair_wiring
     - at most 2 %
     - 0.2109
     - 
     - 
     - extracted core
     - met
