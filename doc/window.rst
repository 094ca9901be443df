Output window
=============

This record is written by ``make window`` (``python3 -m faltrim.window``) and is not
part of CI. Each condition trims the nominal die of its corner at 27 C and 1.8 V, then
runs the stage bench at the corner's supply and the temperature given, with the large
step set to each value below. The macro and the OTAs are schematics (the core too).
The largest differential output with a gain error under 1% is interpolated linearly
between the two steps that bracket 1%.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Code
     - 0.20 V out
     - 0.30 V out
     - 0.40 V out
     - 0.50 V out
     - 0.60 V out
     - Largest output under 1%
   * - tt
     - 0 C
     - 32
     - 0.245%
     - 0.215%
     - 0.249%
     - 0.263%
     - 0.328%
     - 0.60 V or more
   * - tt
     - 27 C
     - 32
     - 0.217%
     - 0.214%
     - 0.233%
     - 0.317%
     - 0.602%
     - 0.60 V or more
   * - tt
     - 85 C
     - 32
     - 0.252%
     - 0.299%
     - 0.496%
     - 1.316%
     - 3.605%
     - 0.46 V
   * - ss
     - 0 C
     - 51
     - 0.298%
     - 0.156%
     - 0.188%
     - 0.191%
     - 0.200%
     - 0.60 V or more
   * - ss
     - 27 C
     - 51
     - 0.287%
     - 0.160%
     - 0.193%
     - 0.196%
     - 0.241%
     - 0.60 V or more
   * - ss
     - 85 C
     - 51
     - 0.218%
     - 0.192%
     - 0.249%
     - 0.418%
     - 1.190%
     - 0.58 V
   * - ff
     - 0 C
     - 11
     - 0.258%
     - 0.265%
     - 0.290%
     - 0.371%
     - 0.816%
     - 0.60 V or more
   * - ff
     - 27 C
     - 11
     - 0.269%
     - 0.293%
     - 0.361%
     - 0.725%
     - 2.062%
     - 0.52 V
   * - ff
     - 85 C
     - 11
     - 0.380%
     - 0.629%
     - 1.663%
     - 4.215%
     - 9.050%
     - 0.34 V

Gain errors are of the worst of the four stages.
