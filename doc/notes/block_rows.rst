.. ==========================================================================
.. block_rows.rst    Rows of the drawn blocks that a broken block passed
.. ==========================================================================

Block rows that pass a broken block
===================================

Failure
-------

Each drawn block has a configuration of its own with one row on that block
alone. The follower's row was its small-signal gain at 1 kHz, and the TIA's
row, its output peak on an 11 fC pulse, was run with its bias lines fed by
ideal current sources.

Cause
-----

A source follower whose sink is dead still follows a slow input through its
own leakage, so its gain at 1 kHz stays near the intact figure. A TIA biased
from ideal sources is not the circuit that the channel runs.

Fix
---

- The follower's row is now its -3 dB bandwidth from IN to OUT, fed from the
  TIA's level through a 1.4 kOhm kit resistor and loaded by the
  discriminator's input gates and the wire, at least 0.4 GHz in both modes.
  The bandwidth is set by the sink's current, through the follower's gm.
- The TIA bench feeds each bias line's diode-connected unit through a kit
  res_high_po resistor at about the bias block's current, and the parking of
  VBP4 in slow mode through a kit buffer. The row is unchanged (TOUT peak of
  38 mV or more on 11 fC).
- The drawn bias, wake and discriminator blocks got rows of the same kind
  when they were drawn (doc/notes/bias_layout.rst, doc/notes/wake_layout.rst,
  doc/notes/disc_layout.rst).

Check
-----

Each row was run once on a copy of the project with the block broken in its
schematic (``signoff sim ... --schematic`` at the four corners in both modes).

.. list-table::
   :header-rows: 1

   * - Block, broken
     - Row
     - Intact, extracted
     - Broken, schematic
   * - follower, sink gate tied to VSS
     - bandwidth, at least 0.4 GHz
     - 0.58 to 2.64 GHz
     - 1.5 to 9.2 kHz, and no -3 dB point at ss_cold
   * - TIA, both PMOS load gates tied to VDD
     - TOUT peak, at least 38 mV
     - 46.4 to 60.0 mV
     - 0 mV at every corner

With the dead sink the old row would still have passed at ss_hot and ff_hot,
where the gain at 1 kHz was 0.845 and 0.892 against its limit of 0.75.
