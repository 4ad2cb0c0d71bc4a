Crossings
=========

The three corners of the specification are run whole in CI. Beyond them,
``make crossings`` runs each block's shortest bench once at four crossings
of process, supply, temperature and passives (``signoff/crossings/coolpump.toml``):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high_vdd
     - ss
     - 3.6 V
     - -20 C
     - high
   * - ff_hot_low_vdd
     - ff
     - 3.0 V
     - 85 C
     - low
   * - ss_passives_low
     - ss
     - 3.0 V
     - -20 C
     - low
   * - ff_passives_high
     - ff
     - 3.6 V
     - 85 C
     - high

The crossings have not been run on this design. The one run that was made
took an earlier draw of the pump core, which was redrawn after it, and the
commit it was made on is not in the project's history. Several of the
figures it gave are no longer printed by the benches, so they were taken
out of this note. ``crossings`` stands in ``signoff/pending`` as a part not
run on this design until the whole specification is built and
``make crossings`` is run again.
