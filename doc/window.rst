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
     - 0.461%
     - 0.477%
     - 0.502%
     - 0.554%
     - 0.701%
     - 0.60 V
   * - tt
     - 27 C
     - 32
     - 0.487%
     - 0.506%
     - 0.556%
     - 0.688%
     - 1.152%
     - 0.57 V
   * - tt
     - 85 C
     - 32
     - 0.634%
     - 0.778%
     - 1.181%
     - 2.341%
     - 4.520%
     - 0.36 V
   * - ss
     - 0 C
     - 51
     - 0.413%
     - 0.398%
     - 0.415%
     - 0.438%
     - 0.485%
     - 0.60 V
   * - ss
     - 27 C
     - 51
     - 0.414%
     - 0.406%
     - 0.433%
     - 0.477%
     - 0.597%
     - 0.60 V
   * - ss
     - 85 C
     - 51
     - 0.475%
     - 0.509%
     - 0.637%
     - 0.984%
     - 2.001%
     - 0.50 V
   * - ff
     - 0 C
     - 11
     - 0.255%
     - 0.265%
     - 0.289%
     - 0.371%
     - 0.813%
     - 0.60 V
   * - ff
     - 27 C
     - 11
     - 0.267%
     - 0.292%
     - 0.360%
     - 0.720%
     - 2.054%
     - 0.52 V
   * - ff
     - 85 C
     - 11
     - 0.383%
     - 0.633%
     - 1.669%
     - 4.205%
     - 8.934%
     - 0.34 V

Gain errors are of the worst of the four stages.
