RF input figures and body factor of the quad
============================================

The sizing in "Squarer circuit and sizing" reads two measured constants from
``cupel/sizing.py``. ``RF_INPUT`` gives, per L and W of one quad device
(``sg13_lv_nmos``, ``rfmode=1``, 2 um fingers) and per carrier, Cin over the
gm/ID table's Cgg, Rin Cin, and the shift over its quasi-static value (see
"Channel delay and the square-law shift"). ``benches/study/rf_input.py``
biases every size to 20 uA at tt and 27 C, 0.3 V from source to bulk and 0.6 V
from drain to source, reads Rin and Cin from an AC run, and takes the shift of
a 12 mV gate sine as a driven transient less an undriven one on the same grid.
It prints the table in the form of the literal, then the largest difference
from the code. Every ngspice run has its own folder under
``build/study/rf_input/`` with a copy of the kit's ``.spiceinit``, and at most
three single-thread runs go at once.

``GAMMA`` adds the body effect to the table's VGS, which is at VSB = 0.
``benches/study/body_factor.py`` finds VGS for the drain current on one device
at VSB = 0.29 V and on one where the table was swept (VSB = 0, VDS = 0.6 V),
and fits GAMMA to the rise with ``TWO_PHI_F`` = 0.836. Its defaults are the
quad of the sizing that set GAMMA (24 x 1 um at 21.6 uA, VDS = 0.64 V), and the
last row of the table repeats the fit for the present quad at its tt operating
point from "Squarer sizing". Only tt and 27 C were run, at one current per
figure, and no other finger width was characterised.

.. list-table:: Figures against cupel/sizing.py
   :header-rows: 1

   * - Figure
     - Command
     - Script output
     - In the code
     - Run time
   * - ``RF_INPUT``, L = 1 and 2 um, W = 8 to 120 um
     - ``python3 benches/study/rf_input.py``
     - every entry printed exactly as in the code, and the unrounded figures
       within 0.0005 (Cin/Cgg), 0.048 ps (Rin Cin) and 0.0005 (shift ratio)
       of the code's
     - 30 entries of three figures
     - 33 s (11 ngspice runs, 80 s of CPU time)
   * - ``GAMMA``, 24 x 1 um quad
     - ``python3 benches/study/body_factor.py``
     - rise 33.9 mV, fit 0.2307, printed as 0.23
     - 0.23 (34 mV at VSB = 0.29 V)
     - under 1 s
   * - ``GAMMA``, present 120 x 1 um quad
     - ``python3 benches/study/body_factor.py --width 120 --current 19.5e-6 --vsb 0.294 --vds 0.70``
     - rise 33.2 mV, fit 0.2234, printed as 0.22
     - 0.23
     - under 1 s
