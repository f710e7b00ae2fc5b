Characterisation
================

The characteriser that writes the library's Liberty files is not built yet
(``release:view:liberty``). This page fixes the table axes that it will use,
because the latch bench already checks the latches at the largest load.

Table axes
----------

Every delay and transition table is 5 x 5, indexed by the input transition
(20 to 80 %) and by the output load. Setup and hold tables are 3 x 3, indexed by
the D and clock transitions. The axes of the cells with drive strength 1 are:

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - input transition (ps)
     - 10, 50, 200, 600, 1500
   * - output load (fF)
     - 0.5, 2.1, 8.9, 37.8, 160
   * - setup and hold transitions (ps)
     - 10, 200, 1500

The largest load, 160 fF, is the kit's own bound for its drive-1 latches
(``max_capacitance`` of sky130_fd_sc_hd__dlxtp_1 is 160.2 fF). The loads in
between are spaced evenly on a logarithmic scale.

Largest load on the latches
---------------------------

Q lies outside the storage loop of dlxtp_1 and dlxtn_1, so a heavy load on Q
slows Q but must not change what is stored. The latch bench applies the setup
found at 5 fF to each D edge with 160 fF on Q, runs for 12 ns, and prints
``stored_at_max_load`` as 1 when Q has settled to the new value within 10 % of
the supply on both edges. The project's own spec rows
``dlxtp_setup_max_load`` and ``dlxtn_setup_max_load`` in
signoff/monopitch.toml require 1 at every corner.
