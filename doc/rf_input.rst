RF input figures and body factor of the quad
============================================

The sizing in "Squarer circuit and sizing" reads three measured constants from
``cupel/sizing.py``. ``RF_INPUT`` and ``RF_FINGERS`` give, per L, finger width
and W of one quad device (``sg13_lv_nmos``, ``rfmode=1``) and per carrier, Cin
over the gm/ID table's Cgg, Rin Cin, and the shift over its quasi-static value
(see "Channel delay and the square-law shift"). ``RF_INPUT`` holds the device as
the schematic writes it, one card of ng fingers. ``RF_FINGERS`` holds it as
both extractors write it, ng cards of one finger each (``w`` = finger width,
``ng=1``) in parallel.

The two differ because the kit's RF card scales its substrate network with the
finger count. Each card gets a bulk resistance of 0.002 ng / W, so one card of
ng fingers has ng times the bulk resistance of ng one-finger cards in parallel,
and its dlq also steps by 40 nm below three fingers. The split device therefore
shows a larger Cin with a much smaller Rin at the carrier. For example, at
4.2 GHz and L = 1 um a 120 um device in 2 um fingers shows 0.449 of the table's
Cgg as one card and 0.788 when split, and in 10 um fingers 0.530 and 0.650.

``benches/study/rf_input.py`` biases every size to 20 uA at tt and 27 C, 0.3 V
from source to bulk and 0.6 V from drain to source, reads Rin and Cin from an
AC run, and takes the shift of a 12 mV gate sine as a driven transient less an
undriven one on the same grid. It runs both layouts for 2, 4, 5 and 10 um
fingers at L = 1 and 2 um, at widths that are a whole number of fingers, and
prints both tables in the form of the literals, each with its largest
difference from the code. Every ngspice run has its own folder under
``build/study/rf_input/`` with a copy of the kit's ``.spiceinit``, and at most
two single-thread runs go at once. The runs use KLU (``.options klu``), because
a split 120 um device in 2 um fingers holds 60 cards and takes about six
minutes with it. ``--sparse`` selects ngspice's own solver.

``GAMMA`` adds the body effect to the table's VGS, which is at VSB = 0.
``benches/study/body_factor.py`` finds VGS for the drain current on one device
at VSB = 0.29 V and on one where the table was swept (VSB = 0, VDS = 0.6 V),
and fits GAMMA to the rise with ``TWO_PHI_F`` = 0.836. Its defaults are the
quad of the sizing that set GAMMA (24 x 1 um at 21.6 uA, VDS = 0.64 V), and the
last row of the table repeats the fit for the present quad at its tt operating
point from "Squarer sizing". Only tt and 27 C were run, at one current per
figure, and only with 2 um fingers in one card.

``DRAIN_SLOPES`` lets the fault prediction follow the drains when the loads are
cut, because the tables hold VDS = 0.6 V only. ``benches/study/drain_voltage.py``
biases one 120 x 1 um quad device to 20 uA with 0.3 V from source to bulk, at
VDS from 0.55 to 1.05 V in 50 mV steps and at the process and temperature of
every ci corner. ID'' comes from a cubic fit of ln ID against VGS around the
bias, gds/ID from the operating point, and Cin from an AC run at 4.2 GHz. A
straight line in the logarithm of each figure against VDS gives the three
slopes per volt. Over that span ID'' rises by 6 to 8 %, gds/ID falls from
0.80 to 0.93 /V down to 0.48 to 0.54 /V, and Cin falls by 12 to 14 %. These
slopes were taken with 2 um fingers in one card, and the sizing applies them
to every finger width and to the split device as well.

.. list-table:: Figures against cupel/sizing.py
   :header-rows: 1

   * - Figure
     - Command
     - Script output
     - In the code
     - Run time
   * - ``RF_INPUT`` and ``RF_FINGERS``, L = 1 and 2 um, 2, 4, 5 and 10 um
       fingers, W = 8 to 120 um
     - ``python3 benches/study/rf_input.py``
     - both tables printed exactly as in the code. The 2 um entries of
       ``RF_INPUT``, made earlier with the sparse solver, come within 0.0005
       (Cin/Cgg), 0.048 ps (Rin Cin) and 0.0005 (shift ratio)
     - 114 entries of three figures in each table
     - 26 min on two cores (77 ngspice runs, 51 min of CPU time)
   * - KLU against the sparse solver, 10 um fingers, L = 1 um, both layouts
     - ``python3 benches/study/rf_input.py --sparse --lengths 1 --fingers 10 --build build/study/rf_input_sparse``
     - all 24 entries equal to the KLU run in every printed digit
     - the same entries
     - 2 min on two cores (9 ngspice runs)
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
   * - ``DRAIN_SLOPES``, 120 x 1 um quad, five process and temperature pairs
     - ``python3 benches/study/drain_voltage.py``
     - every entry printed exactly as in the code, worst departure from the
       straight lines 1.44 % (in ln gds/ID)
     - 0.110 to 0.159 /V (ID''), -1.037 to -1.085 /V (gds/ID), -0.243 to
       -0.296 /V (Cin)
     - 4 s (10 ngspice runs)
