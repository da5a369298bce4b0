"""Sizing of the squarer from the gm/ID tables and the specification."""

import argparse
import cmath
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from cupel import gmid

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "cupel" / "data" / "gmid.csv"
SPEC = ROOT / "signoff" / "squarer-ci.limits.toml"
SIZES = ROOT / "cells" / "squarer" / "sizes.toml"
REPORT = ROOT / "doc" / "sizing.rst"
FRONT = ROOT / "build" / "sizing" / "front.csv"
COMMAND = "make size (python3 -m cupel.sizing)"

# bench and interface
AMPLITUDE = 30e-3
CARRIERS = {"3g1": 3.1e9, "4g2": 4.2e9, "5g3": 5.3e9}
SOURCE = 50.0
LOAD = 1e-12
IBIAS = 10e-6
ZERO_C = 273.15
BOLTZMANN_OVER_Q = 8.617333e-5

# rppd card (r3_cmc): sheet per res section, width offset, contact heads, temperature
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_DW_UM = 0.012
RPPD_HEAD = 35.0
RPPD_TC1, RPPD_TC2, RPPD_HEAD_TC1 = 170e-6, 0.4e-6, -950e-6
RPPD_MISMATCH = (1.5e-2, 0.01, 0.01)
RPPD_GRID = 0.005

# cap_cmim card: area term scales with the cap section, the edge term does not
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18
CMIM_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
CMIM_TC1, CMIM_TC2 = 3.6e-6, 2e-9

# sg13_lv_nmos mismatch (per device)
VT_AREA = 3.9e-3
BETA_AREA = 0.5e-2
DW_SIGMA_UM = 4e-3
DL_SIGMA_UM = 2e-3

# The tables hold VSB = 0 only. The body factor is fitted to one ngspice run of
# the quad device at tt (VGS up by 34 mV at VSB = 0.29 V), because the card's
# pocket doping makes it twice the value from the substrate doping alone.
# Made by benches/study/body_factor.py
GAMMA = 0.23
TWO_PHI_F = 0.836
TABLE_VDS = 0.6

# RF card at the carriers per L, finger width and W of one quad device: Cin over
# the table's Cgg at the same current density, Rin Cin, and the shift over its
# quasi-static value for the same gate amplitude. From ngspice runs of one device
# at 20 uA, tt, 27 C, with 0.3 V from source to bulk and 0.6 V from drain to source.
# RF_INPUT is the device as the schematic writes it, one card of ng fingers, and
# RF_FINGERS as both extractors write it, ng cards of one finger. Each card's bulk
# resistance is 0.002 ng / W, so the split device has ng times less of it and shows
# more of its gate-bulk capacitance at the carrier, the more so the more fingers.
# Made by benches/study/rf_input.py
RF_INPUT = {
    1.0: {
        2.0: {
            8: {3.1e9: (0.885, 24.4e-12, 0.984), 4.2e9: (0.825, 21.6e-12, 0.991), 5.3e9: (0.769, 19.1e-12, 0.999)},
            16: {3.1e9: (0.821, 30.8e-12, 1.014), 4.2e9: (0.741, 26.0e-12, 1.027), 5.3e9: (0.670, 21.9e-12, 1.037)},
            32: {3.1e9: (0.717, 35.3e-12, 1.048), 4.2e9: (0.623, 27.4e-12, 1.050), 5.3e9: (0.553, 21.7e-12, 1.048)},
            64: {3.1e9: (0.588, 34.3e-12, 1.058), 4.2e9: (0.513, 25.1e-12, 1.047), 5.3e9: (0.465, 19.4e-12, 1.035)},
            120: {3.1e9: (0.499, 30.8e-12, 1.046), 4.2e9: (0.449, 22.7e-12, 1.024), 5.3e9: (0.419, 18.1e-12, 1.000)},
        },
        4.0: {
            8: {3.1e9: (0.824, 22.1e-12, 0.972), 4.2e9: (0.768, 19.3e-12, 0.965), 5.3e9: (0.719, 16.8e-12, 0.961)},
            16: {3.1e9: (0.752, 25.8e-12, 0.968), 4.2e9: (0.694, 22.1e-12, 0.967), 5.3e9: (0.645, 19.1e-12, 0.970)},
            32: {3.1e9: (0.703, 31.0e-12, 0.985), 4.2e9: (0.633, 25.9e-12, 0.989), 5.3e9: (0.574, 21.6e-12, 0.992)},
            64: {3.1e9: (0.616, 35.1e-12, 1.006), 4.2e9: (0.537, 27.1e-12, 1.002), 5.3e9: (0.481, 21.4e-12, 0.996)},
            120: {3.1e9: (0.514, 34.1e-12, 1.011), 4.2e9: (0.454, 25.2e-12, 0.989), 5.3e9: (0.417, 19.9e-12, 0.971)},
        },
        5.0: {
            10: {3.1e9: (0.788, 22.9e-12, 0.968), 4.2e9: (0.731, 19.7e-12, 0.958), 5.3e9: (0.682, 16.9e-12, 0.954)},
            20: {3.1e9: (0.721, 26.0e-12, 0.963), 4.2e9: (0.665, 22.1e-12, 0.958), 5.3e9: (0.617, 19.0e-12, 0.960)},
            40: {3.1e9: (0.680, 31.0e-12, 0.972), 4.2e9: (0.613, 25.8e-12, 0.973), 5.3e9: (0.557, 21.6e-12, 0.974)},
            80: {3.1e9: (0.598, 35.2e-12, 0.990), 4.2e9: (0.523, 27.2e-12, 0.981), 5.3e9: (0.470, 21.6e-12, 0.972)},
            120: {3.1e9: (0.531, 35.2e-12, 0.989), 4.2e9: (0.466, 26.3e-12, 0.971), 5.3e9: (0.425, 20.8e-12, 0.955)},
        },
        10.0: {
            20: {3.1e9: (0.700, 24.0e-12, 0.950), 4.2e9: (0.644, 19.8e-12, 0.937), 5.3e9: (0.600, 16.6e-12, 0.929)},
            40: {3.1e9: (0.655, 25.9e-12, 0.937), 4.2e9: (0.607, 21.7e-12, 0.925), 5.3e9: (0.569, 18.7e-12, 0.915)},
            80: {3.1e9: (0.633, 31.3e-12, 0.925), 4.2e9: (0.576, 26.3e-12, 0.909), 5.3e9: (0.528, 22.3e-12, 0.898)},
            120: {3.1e9: (0.595, 35.2e-12, 0.917), 4.2e9: (0.530, 28.5e-12, 0.896), 5.3e9: (0.480, 23.4e-12, 0.880)},
        },
    },
    2.0: {
        2.0: {
            8: {3.1e9: (0.628, 39.9e-12, 1.019), 4.2e9: (0.546, 30.6e-12, 1.040), 5.3e9: (0.485, 24.4e-12, 1.054)},
            16: {3.1e9: (0.527, 44.5e-12, 1.052), 4.2e9: (0.443, 32.0e-12, 1.059), 5.3e9: (0.390, 24.5e-12, 1.060)},
            32: {3.1e9: (0.419, 43.7e-12, 1.053), 4.2e9: (0.356, 30.3e-12, 1.043), 5.3e9: (0.319, 23.0e-12, 1.031)},
            64: {3.1e9: (0.341, 40.0e-12, 1.025), 4.2e9: (0.300, 28.1e-12, 1.002), 5.3e9: (0.275, 21.9e-12, 0.978)},
            120: {3.1e9: (0.295, 36.9e-12, 0.988), 4.2e9: (0.267, 27.1e-12, 0.950), 5.3e9: (0.250, 21.9e-12, 0.911)},
        },
        4.0: {
            8: {3.1e9: (0.579, 34.3e-12, 0.964), 4.2e9: (0.516, 26.1e-12, 0.971), 5.3e9: (0.475, 21.2e-12, 0.981)},
            16: {3.1e9: (0.517, 39.3e-12, 0.978), 4.2e9: (0.455, 30.3e-12, 0.992), 5.3e9: (0.410, 24.5e-12, 0.999)},
            32: {3.1e9: (0.447, 44.8e-12, 0.996), 4.2e9: (0.380, 32.9e-12, 0.995), 5.3e9: (0.337, 25.5e-12, 0.989)},
            64: {3.1e9: (0.363, 45.0e-12, 0.989), 4.2e9: (0.309, 31.7e-12, 0.971), 5.3e9: (0.278, 24.4e-12, 0.951)},
            120: {3.1e9: (0.300, 41.6e-12, 0.961), 4.2e9: (0.265, 29.8e-12, 0.930), 5.3e9: (0.244, 23.6e-12, 0.897)},
        },
        5.0: {
            10: {3.1e9: (0.545, 34.0e-12, 0.957), 4.2e9: (0.488, 25.8e-12, 0.961), 5.3e9: (0.451, 21.1e-12, 0.967)},
            20: {3.1e9: (0.492, 39.1e-12, 0.964), 4.2e9: (0.436, 30.3e-12, 0.972), 5.3e9: (0.395, 24.7e-12, 0.975)},
            40: {3.1e9: (0.431, 45.2e-12, 0.972), 4.2e9: (0.368, 33.4e-12, 0.969), 5.3e9: (0.326, 26.1e-12, 0.961)},
            80: {3.1e9: (0.350, 45.7e-12, 0.960), 4.2e9: (0.299, 32.4e-12, 0.942), 5.3e9: (0.269, 25.1e-12, 0.918)},
            120: {3.1e9: (0.309, 43.8e-12, 0.945), 4.2e9: (0.270, 31.2e-12, 0.915), 5.3e9: (0.247, 24.5e-12, 0.884)},
        },
        10.0: {
            20: {3.1e9: (0.468, 32.8e-12, 0.925), 4.2e9: (0.428, 25.3e-12, 0.917), 5.3e9: (0.402, 21.1e-12, 0.911)},
            40: {3.1e9: (0.444, 39.1e-12, 0.906), 4.2e9: (0.401, 31.3e-12, 0.896), 5.3e9: (0.367, 26.2e-12, 0.885)},
            80: {3.1e9: (0.405, 47.7e-12, 0.884), 4.2e9: (0.348, 36.3e-12, 0.864), 5.3e9: (0.309, 28.9e-12, 0.847)},
            120: {3.1e9: (0.365, 50.1e-12, 0.868), 4.2e9: (0.310, 36.7e-12, 0.841), 5.3e9: (0.276, 28.9e-12, 0.815)},
        },
    },
}

RF_FINGERS = {
    1.0: {
        2.0: {
            8: {3.1e9: (0.895, 20.9e-12, 0.990), 4.2e9: (0.824, 17.5e-12, 0.988), 5.3e9: (0.764, 14.6e-12, 0.988)},
            16: {3.1e9: (0.821, 20.8e-12, 0.995), 4.2e9: (0.749, 16.1e-12, 0.994), 5.3e9: (0.697, 12.8e-12, 0.996)},
            32: {3.1e9: (0.775, 17.8e-12, 0.997), 4.2e9: (0.717, 13.1e-12, 0.999), 5.3e9: (0.681, 10.2e-12, 1.000)},
            64: {3.1e9: (0.776, 13.5e-12, 1.000), 4.2e9: (0.737, 9.9e-12, 1.002), 5.3e9: (0.714, 7.8e-12, 1.005)},
            120: {3.1e9: (0.813, 10.0e-12, 1.001), 4.2e9: (0.788, 7.6e-12, 1.004), 5.3e9: (0.773, 6.3e-12, 1.008)},
        },
        4.0: {
            8: {3.1e9: (0.821, 20.3e-12, 0.983), 4.2e9: (0.761, 17.4e-12, 0.978), 5.3e9: (0.708, 14.8e-12, 0.975)},
            16: {3.1e9: (0.756, 20.7e-12, 0.989), 4.2e9: (0.691, 16.4e-12, 0.985), 5.3e9: (0.643, 13.2e-12, 0.984)},
            32: {3.1e9: (0.710, 17.9e-12, 0.993), 4.2e9: (0.656, 13.5e-12, 0.992), 5.3e9: (0.620, 10.6e-12, 0.992)},
            64: {3.1e9: (0.705, 13.7e-12, 0.997), 4.2e9: (0.667, 10.1e-12, 0.996), 5.3e9: (0.644, 8.0e-12, 0.999)},
            120: {3.1e9: (0.732, 10.1e-12, 0.999), 4.2e9: (0.707, 7.7e-12, 0.999), 5.3e9: (0.692, 6.3e-12, 1.003)},
        },
        5.0: {
            10: {3.1e9: (0.784, 20.8e-12, 0.981), 4.2e9: (0.724, 17.5e-12, 0.978), 5.3e9: (0.672, 14.7e-12, 0.973)},
            20: {3.1e9: (0.725, 20.2e-12, 0.986), 4.2e9: (0.663, 15.8e-12, 0.984), 5.3e9: (0.618, 12.6e-12, 0.983)},
            40: {3.1e9: (0.692, 16.8e-12, 0.992), 4.2e9: (0.643, 12.5e-12, 0.992), 5.3e9: (0.611, 9.9e-12, 0.992)},
            80: {3.1e9: (0.699, 12.5e-12, 0.997), 4.2e9: (0.666, 9.3e-12, 0.997), 5.3e9: (0.646, 7.4e-12, 0.997)},
            120: {3.1e9: (0.715, 10.3e-12, 0.998), 4.2e9: (0.690, 7.8e-12, 1.000), 5.3e9: (0.675, 6.4e-12, 0.999)},
        },
        10.0: {
            20: {3.1e9: (0.696, 21.0e-12, 0.975), 4.2e9: (0.637, 16.7e-12, 0.967), 5.3e9: (0.593, 13.6e-12, 0.963)},
            40: {3.1e9: (0.662, 17.7e-12, 0.984), 4.2e9: (0.614, 13.4e-12, 0.980), 5.3e9: (0.582, 10.6e-12, 0.977)},
            80: {3.1e9: (0.664, 13.3e-12, 0.990), 4.2e9: (0.630, 10.0e-12, 0.989), 5.3e9: (0.610, 8.0e-12, 0.988)},
            120: {3.1e9: (0.676, 10.9e-12, 0.993), 4.2e9: (0.650, 8.3e-12, 0.993), 5.3e9: (0.635, 6.8e-12, 0.991)},
        },
    },
    2.0: {
        2.0: {
            8: {3.1e9: (0.601, 28.4e-12, 0.993), 4.2e9: (0.541, 20.4e-12, 0.999), 5.3e9: (0.505, 16.0e-12, 1.006)},
            16: {3.1e9: (0.541, 24.4e-12, 1.000), 4.2e9: (0.501, 17.6e-12, 1.005), 5.3e9: (0.477, 14.1e-12, 1.013)},
            32: {3.1e9: (0.521, 20.4e-12, 1.005), 4.2e9: (0.495, 15.2e-12, 1.012), 5.3e9: (0.477, 12.6e-12, 1.021)},
            64: {3.1e9: (0.543, 16.9e-12, 1.008), 4.2e9: (0.523, 13.3e-12, 1.015), 5.3e9: (0.508, 11.4e-12, 1.023)},
            120: {3.1e9: (0.592, 14.4e-12, 1.010), 4.2e9: (0.576, 11.9e-12, 1.017), 5.3e9: (0.562, 10.5e-12, 1.029)},
        },
        4.0: {
            8: {3.1e9: (0.561, 29.6e-12, 0.976), 4.2e9: (0.501, 21.4e-12, 0.978), 5.3e9: (0.465, 16.7e-12, 0.983)},
            16: {3.1e9: (0.498, 25.6e-12, 0.986), 4.2e9: (0.458, 18.3e-12, 0.990), 5.3e9: (0.434, 14.5e-12, 0.994)},
            32: {3.1e9: (0.474, 21.1e-12, 0.994), 4.2e9: (0.448, 15.5e-12, 0.998), 5.3e9: (0.431, 12.7e-12, 1.003)},
            64: {3.1e9: (0.488, 17.1e-12, 1.001), 4.2e9: (0.470, 13.2e-12, 1.004), 5.3e9: (0.457, 11.2e-12, 1.009)},
            120: {3.1e9: (0.529, 14.3e-12, 1.004), 4.2e9: (0.515, 11.6e-12, 1.008), 5.3e9: (0.504, 10.2e-12, 1.015)},
        },
        5.0: {
            10: {3.1e9: (0.528, 29.0e-12, 0.973), 4.2e9: (0.475, 20.8e-12, 0.975), 5.3e9: (0.443, 16.3e-12, 0.976)},
            20: {3.1e9: (0.477, 24.5e-12, 0.984), 4.2e9: (0.441, 17.6e-12, 0.986), 5.3e9: (0.421, 14.1e-12, 0.988)},
            40: {3.1e9: (0.464, 20.0e-12, 0.993), 4.2e9: (0.441, 14.9e-12, 0.994), 5.3e9: (0.426, 12.3e-12, 0.998)},
            80: {3.1e9: (0.486, 16.2e-12, 0.998), 4.2e9: (0.470, 12.7e-12, 1.003), 5.3e9: (0.458, 10.9e-12, 1.005)},
            120: {3.1e9: (0.515, 14.4e-12, 0.999), 4.2e9: (0.502, 11.6e-12, 1.005), 5.3e9: (0.491, 10.2e-12, 1.009)},
        },
        10.0: {
            20: {3.1e9: (0.456, 26.4e-12, 0.962), 4.2e9: (0.420, 19.0e-12, 0.958), 5.3e9: (0.399, 15.3e-12, 0.954)},
            40: {3.1e9: (0.440, 21.4e-12, 0.975), 4.2e9: (0.416, 15.9e-12, 0.974), 5.3e9: (0.402, 13.1e-12, 0.971)},
            80: {3.1e9: (0.457, 17.1e-12, 0.986), 4.2e9: (0.441, 13.4e-12, 0.984), 5.3e9: (0.430, 11.4e-12, 0.982)},
            120: {3.1e9: (0.483, 15.1e-12, 0.989), 4.2e9: (0.470, 12.1e-12, 0.989), 5.3e9: (0.460, 10.6e-12, 0.987)},
        },
    },
}

# The tables hold VDS = TABLE_VDS only, but cutting the loads lifts the drains by
# 0.1 V or more. The fault prediction therefore moves ln ID'', ln gds/ID and ln Cin
# at the carrier along these slopes (per volt of VDS, at fixed ID), fitted to one
# 120 x 1 um quad device at 20 uA with 0.3 V from source to bulk, VDS 0.55 to 1.05 V.
# Made by benches/study/drain_voltage.py
DRAIN_SLOPES = {
    ("ff", -40): (0.143, -1.069, -0.288),
    ("ff", 85): (0.110, -1.037, -0.243),
    ("ss", -40): (0.159, -1.085, -0.296),
    ("ss", 85): (0.125, -1.055, -0.250),
    ("tt", 27): (0.128, -1.062, -0.265),
}

# fixed parts of the design
QUAD_DEVICE = "sg13_lv_nmos"
QUAD_ROWS = 2
QUAD_DUMMY_NG = 2
TAIL_UNIT = (4.0, 1.0, 2)
TAIL_DUMMY_NG = 2
LOAD_WIDTH_UM = 2.0
LOAD_UNITS = 4
LOAD_DUMMIES = 1
COUPLING_UNITS = 4
COUPLING_ROWS = 2
COUPLING_FRAME = 1
REPLICA_UNITS = 2 * COUPLING_UNITS
GATE_RESISTOR_WIDTH_UM = 1.0
GATE_DUMMIES = 1
BIAS_RESISTOR = (0.5, 4)
BIAS_DUMMIES = 1
BIAS_STEP = 1e3
BIAS_CUSHION = 0.02
GATE_TAU_TARGET = 2.5e-9

# Allowance on each output for drain junctions, the loads' own capacitance and
# wiring, until an extracted netlist gives the real figure.
OUTPUT_PARASITIC = 0.25e-12

# rules
MIN_L_UM = 1.0
MIN_LOAD_AREA_UM2 = 40.0
GATE_TAU_WINDOW = (2e-9, 3e-9)
SHIFT_CEILING_MV = 3.0
SATURATION_SPARE = 0.1
SUPPLY_BUDGET_UA = 100.0
MARGIN = 1.5
FAULT_CAUGHT_MV = 1.0

# The shift predictions, clean and faulted, read from 6.6 % under to 3.3 % over
# the cw testbench on the schematic with 2 um fingers, so a faulted shift within
# 8 % of the limit is left for the simulation of the faulted copy to decide.
# With 10 um fingers the clean shift has read up to 9.4 % under.
SHIFT_ERROR = 0.08
PICK_SHIFT_MV = 2.0

# grid
GRID_FINGER_UM = [2.0, 4.0, 5.0, 10.0]
GRID_W_UM = list(range(8, 121, 2))
GRID_RL_OHM = [3000 + 250 * step for step in range(21)]
GRID_CC_F = [0.5e-12, 1.0e-12, 1.5e-12, 2.0e-12]
GRID_RATIO = [8, 9]

SPEC_ROWS = {"shift_4g2": "min", "hf_ratio": "min", "burst_rise": "max", "supply_current": "max", "offset": "max"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SECTIONS = ("typ", "bcs", "wcs")


class SizingError(RuntimeError):
    pass


class OutsideTable(SizingError):
    def __init__(self, where, detail):
        super().__init__(f"{where}: {detail}")
        self.where = where


# specification

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass
class Spec:
    corners: list
    limits: dict

    @property
    def shift_floor_mv(self):
        return MARGIN * self.limits["shift_4g2"]

    @property
    def hf_floor(self):
        return MARGIN * self.limits["hf_ratio"]

    @property
    def rise_ceiling_ns(self):
        return self.limits["burst_rise"] / MARGIN

    @property
    def supply_ceiling_ua(self):
        return self.limits["supply_current"] / MARGIN

    @property
    def offset_limit_mv(self):
        return self.limits["offset"]

    @property
    def typical(self):
        for corner in self.corners:
            if corner.process == "tt" and corner.res == "typ" and corner.cap == "typ":
                return corner
        raise SizingError("the specification has no typical corner (tt with typical res and cap)")


def read_spec(path=SPEC):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no specification file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None

    corners = []
    for index, entry in enumerate(data.get("corner", []), 1):
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: corner {index} is not a table")
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise SizingError(f"{path}: corner {index} has no {', '.join(missing)}")
        corner = Corner(str(entry["name"]), entry["process"], entry["vdd"], entry["temp"],
                        entry.get("res", "typ"), entry.get("cap", "typ"))
        if corner.process not in PROCESSES:
            raise SizingError(f"{path}: corner {corner.name} has process '{corner.process}'")
        for key in ("res", "cap"):
            if getattr(corner, key) not in SECTIONS:
                raise SizingError(f"{path}: corner {corner.name} has {key} '{getattr(corner, key)}'")
        for key in ("vdd", "temp"):
            if isinstance(getattr(corner, key), bool) or not isinstance(getattr(corner, key), (int, float)):
                raise SizingError(f"{path}: corner {corner.name} has {key} {getattr(corner, key)!r}, not a number")
        corners.append(corner)
    if not corners:
        raise SizingError(f"{path}: no [[corner]] entries")

    rows = {entry.get("name"): entry for entry in data.get("spec", []) if isinstance(entry, dict)}
    limits = {}
    for name, bound in SPEC_ROWS.items():
        if name not in rows:
            raise SizingError(f"{path}: no [[spec]] row '{name}'")
        value = rows[name].get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{path}: row '{name}' has no numeric {bound}")
        limits[name] = float(value)
    return Spec(corners, limits)


# gm/ID tables

class Table:
    def __init__(self, rows, source="table"):
        self.source = source
        self.sweeps = {}
        for row in rows:
            key = (row["device"], row["rfmode"], row["process"], row["temp_c"], row["l_um"])
            self.sweeps.setdefault(key, []).append(row)
        for sweep in self.sweeps.values():
            sweep.sort(key=lambda row: row["vgs_v"])

    def sweep(self, device, rfmode, process, temp, length):
        key = (device, rfmode, process, int(round(temp)), float(length))
        if key not in self.sweeps or len(self.sweeps[key]) < 3:
            raise SizingError(f"{self.source}: no sweep of {device} rfmode={rfmode} at {process}, "
                              f"{temp:g} C, L = {length:g} um")
        return self.sweeps[key]

    def lengths(self, device, rfmode):
        return sorted({key[4] for key in self.sweeps if key[0] == device and key[1] == rfmode})

    def at_density(self, device, rfmode, process, temp, length, density):
        """Table columns at the VGS where the drain current per um is `density`."""
        sweep = self.sweep(device, rfmode, process, temp, length)
        currents = [row["id_per_w"] for row in sweep]
        if not currents[0] <= density <= currents[-1]:
            raise OutsideTable(f"{device} at {process}, {temp:g} C, L = {length:g} um",
                               f"{density * 1e6:.3g} uA/um is outside the table ({currents[0] * 1e6:.3g} to "
                               f"{currents[-1] * 1e6:.3g} uA/um)")
        index = next(i for i in range(len(sweep) - 1) if currents[i] <= density <= currents[i + 1])
        low, high = sweep[index], sweep[index + 1]
        fraction = math.log(density / low["id_per_w"]) / math.log(high["id_per_w"] / low["id_per_w"])
        vgs = low["vgs_v"] + fraction * (high["vgs_v"] - low["vgs_v"])

        # three nearest points, quadratic in VGS
        start = min(max(index - 1 if fraction < 0.5 else index, 0), len(sweep) - 3)
        points = sweep[start:start + 3]
        voltages = [row["vgs_v"] for row in points]
        values = {"vgs_v": vgs}
        for column in ("gm_id", "gds_id", "cgg_per_w", "cgd_per_w", "vth_v"):
            values[column] = _quadratic(voltages, [row[column] for row in points], vgs)

        # The curvature grows about exponentially in weak inversion, where a parabola
        # through points 25 mV apart reads up to 2 % high, so its logarithm is fitted.
        curvatures = [row["d2id_per_w"] for row in points]
        if min(curvatures) > 0:
            values["d2id_per_w"] = math.exp(_quadratic(voltages, [math.log(value) for value in curvatures], vgs))
        else:
            values["d2id_per_w"] = _quadratic(voltages, curvatures, vgs)
        return values


def _quadratic(xs, ys, x):
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        term = yi
        for j, xj in enumerate(xs):
            if j != i:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


def read_gmid(path=TABLE):
    try:
        rows = gmid.read_table(path)
    except gmid.GmidError as error:
        raise SizingError(f"gm/ID table: {error}") from None
    if not rows:
        raise SizingError(f"{path}: the gm/ID table has no rows")
    return Table(rows, str(path))


# passives

def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + ZERO_C)


def rppd_unit(w_um, l_um, res="typ", temp=27.0):
    """Resistance of one straight rppd strip, contact heads included."""
    delta = temp - 27.0
    body = RPPD_SHEET[res] * l_um / (w_um + RPPD_DW_UM) * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2)
    heads = 2 * RPPD_HEAD / w_um * (1 + RPPD_HEAD_TC1 * delta)
    return body + heads


def rppd_length(value, w_um):
    """Strip length on the drawing grid for one unit of `value` ohm at typ, 27 C."""
    body = value - 2 * RPPD_HEAD / w_um
    if body <= 0:
        raise SizingError(f"{value:.0f} ohm is less than the contact heads of a {w_um:g} um strip")
    length = body * (w_um + RPPD_DW_UM) / RPPD_SHEET["typ"]
    return max(0.5, round(round(length / RPPD_GRID) * RPPD_GRID, 3))


def quarter_length(l_um):
    return round(round(l_um / 4 / RPPD_GRID) * RPPD_GRID, 3)


def fault_fraction(w_um, l_um, res="typ", temp=27.0):
    """What is left of a load whose strips are cut to a quarter of their length."""
    return rppd_unit(w_um, quarter_length(l_um), res, temp) / rppd_unit(w_um, l_um, res, temp)


def drain_slopes(process, temp):
    key = (process, int(round(temp)))
    if key not in DRAIN_SLOPES:
        raise SizingError(f"no drain-voltage slopes for {process} at {temp:g} C; run benches/study/drain_voltage.py")
    return DRAIN_SLOPES[key]


def fault_shift(shift_mv, load, faulted_load, conductance, drain_step, bend_slope, conductance_slope, gain_ratio):
    """shift_4g2 with the loads cut, from the clean shift, once the drains have risen by `drain_step`.

    The quad's output conductance falls and its ID'' rises as VDS grows, and
    `gain_ratio` is the square of the gate amplitude faulted over clean.
    """
    effective = 1 / (1 / load + conductance)
    faulted = 1 / (1 / faulted_load + conductance * math.exp(conductance_slope * drain_step))
    return shift_mv * faulted / effective * math.exp(bend_slope * drain_step) * gain_ratio


def fault_verdict(shift_mv, limit_mv=FAULT_CAUGHT_MV):
    """Whether the predicted faulted shift is caught: "yes", "no" or "too close"."""
    if not math.isfinite(shift_mv):
        raise SizingError(f"faulted shift {shift_mv!r} is not a number")
    if shift_mv * (1 + SHIFT_ERROR) < limit_mv:
        return "yes"
    if shift_mv * (1 - SHIFT_ERROR) > limit_mv:
        return "no"
    return "too close"


def rppd_mismatch(w_um, l_um, units):
    """Sigma of one resistor of `units` strips in series, relative."""
    sheet, width, length = RPPD_MISMATCH
    body = math.sqrt((sheet / math.sqrt(w_um * l_um)) ** 2
                     + (width / math.sqrt(l_um) / (w_um + RPPD_DW_UM)) ** 2
                     + (length / math.sqrt(w_um) / l_um) ** 2)
    unit = rppd_unit(w_um, l_um)
    share = (unit - 2 * RPPD_HEAD / w_um) / unit
    return body * share / math.sqrt(units)


def cmim_unit(side_um, cap="typ", temp=27.0):
    delta = temp - 27.0
    value = CMIM_AREA * CMIM_SCALE[cap] * side_um ** 2 + CMIM_EDGE * 4 * side_um
    return value * (1 + CMIM_TC1 * delta + CMIM_TC2 * delta ** 2)


def cmim_side(value):
    """Square unit side on the 0.01 um grid for `value` farad at typ."""
    area, edge = CMIM_AREA, 4 * CMIM_EDGE
    side = round((-edge + math.sqrt(edge ** 2 + 4 * area * value)) / (2 * area), 2)
    if not 2.4 <= side <= 75:
        raise SizingError(f"a cap_cmim unit of {value * 1e15:.0f} fF needs a side of {side} um")
    return side


# candidates

def quad_fingers(w_um, finger_um):
    """Fingers of one quad device; the group generator draws them in pairs around a shared drain."""
    for name, value in (("W", w_um), ("finger width", finger_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"quad {name} {value!r} is not a positive number")
    count = round(w_um / finger_um)
    if count < 1 or abs(count * finger_um - w_um) > 1e-6:
        raise SizingError(f"quad W = {w_um:g} um is not a whole number of {finger_um:g} um fingers")
    if count % 2:
        raise SizingError(f"quad W = {w_um:g} um in {finger_um:g} um fingers gives ng = {count}, not even")
    return count


def rf_cards(ng, layout="fingers"):
    """RF cards of the quad and its dummies in a netlist that writes each device as `layout`."""
    dummies = 2 * QUAD_ROWS
    if layout == "fingers":
        return 4 * ng + dummies * QUAD_DUMMY_NG
    if layout == "device":
        return 4 + dummies
    raise SizingError(f"unknown netlist layout '{layout}'")


@dataclass
class Candidate:
    w_um: float
    l_um: float
    finger_um: float
    rl_target: float
    cc_target: float
    ratio: int = 8

    def __post_init__(self):
        quad_fingers(self.w_um, self.finger_um)

    @property
    def ng(self):
        return quad_fingers(self.w_um, self.finger_um)

    @property
    def rf_cards(self):
        return rf_cards(self.ng)

    def label(self):
        return (f"W {self.w_um:g} L {self.l_um:g} F {self.finger_um:g} RL {self.rl_target / 1e3:g}k "
                f"CC {self.cc_target * 1e12:g}p 1:{self.ratio}")


@dataclass
class Design:
    """A candidate drawn on the grids of the kit's devices."""
    candidate: Candidate
    load_l_um: float
    coupling_side_um: float
    gate_l_um: float
    bias_l_um: float

    @property
    def w_um(self):
        return self.candidate.w_um

    @property
    def l_um(self):
        return self.candidate.l_um

    @property
    def finger_um(self):
        return self.candidate.finger_um

    @property
    def load_area_um2(self):
        return LOAD_UNITS * LOAD_WIDTH_UM * self.load_l_um

    def load(self, res="typ", temp=27.0):
        return LOAD_UNITS * rppd_unit(LOAD_WIDTH_UM, self.load_l_um, res, temp)

    def coupling(self, cap="typ", temp=27.0):
        return COUPLING_UNITS * cmim_unit(self.coupling_side_um, cap, temp)

    def gate_resistor(self, res="typ", temp=27.0):
        return rppd_unit(GATE_RESISTOR_WIDTH_UM, self.gate_l_um, res, temp)

    def bias_resistor(self, res="typ", temp=27.0):
        width, units = BIAS_RESISTOR
        return units * rppd_unit(width, self.bias_l_um, res, temp)


@dataclass
class CornerResult:
    corner: Corner
    tail_current: float
    quad: dict
    tail: dict
    load: float
    v_tail: float
    v_out: float
    quad_margin: float
    tail_margin: float
    shifts_mv: dict
    rise_ns: float
    fault_shift_mv: float
    supply_ua: float

    @property
    def hf_ratio(self):
        return self.shifts_mv["5g3"] / self.shifts_mv["3g1"]


@dataclass
class Result:
    design: Design
    layout: str = "fingers"
    corners: list = field(default_factory=list)
    gate_tau: float = 0.0
    typical_name: str = ""
    offset_terms_mv: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    @property
    def l_um(self):
        return self.design.l_um

    @property
    def load_area_um2(self):
        return self.design.load_area_um2

    @property
    def rf_cards(self):
        return rf_cards(self.design.candidate.ng, self.layout)

    @property
    def weakest_shift_mv(self):
        return min(result.shifts_mv["4g2"] for result in self.corners)

    @property
    def hf_ratio(self):
        return min(result.hf_ratio for result in self.corners)

    @property
    def rise_ns(self):
        return max(result.rise_ns for result in self.corners)

    @property
    def supply_ua(self):
        return max(result.supply_ua for result in self.corners)

    @property
    def typical_supply_ua(self):
        return next(result.supply_ua for result in self.corners if result.corner.name == self.typical_name)

    @property
    def headroom_v(self):
        return min(min(result.quad_margin, result.tail_margin) for result in self.corners)

    @property
    def offset_mv(self):
        sigma = math.sqrt(sum(value ** 2 for value in self.offset_terms_mv.values()))
        return abs(self.offset_terms_mv.get("mean", 0.0)) + 3 * sigma if self.offset_terms_mv else float("nan")


def draw(candidate, table, spec):
    """Put a candidate on the drawing grids, with RB set for the gate time constant at typical."""
    typical = spec.typical
    load_l = rppd_length(candidate.rl_target / LOAD_UNITS, LOAD_WIDTH_UM)
    side = cmim_side(candidate.cc_target / COUPLING_UNITS)
    quad = table.at_density(QUAD_DEVICE, 1, typical.process, typical.temp, candidate.l_um,
                            IBIAS * candidate.ratio / 4 / candidate.w_um)
    gate_cap = quad["cgg_per_w"] * candidate.w_um
    coupling = COUPLING_UNITS * cmim_unit(side)
    gate_l = rppd_length(GATE_TAU_TARGET / (coupling + gate_cap), GATE_RESISTOR_WIDTH_UM)
    return Design(candidate, load_l, side, gate_l, bias_l_um=0.5)


def gate_amplitude(freq, coupling, gate_resistor, gate_cap, l_um, w_um, finger_um, layout="fingers"):
    """Complex gate voltage over the open-circuit source voltage of one half."""
    ratio, tau, _ = rf_input(l_um, w_um, freq, finger_um, layout)
    series_c = ratio * gate_cap
    series_r = tau / series_c
    omega = 2 * math.pi * freq
    device = series_r + 1 / (1j * omega * series_c)
    node = device * gate_resistor / (device + gate_resistor)
    return node / (SOURCE + 1 / (1j * omega * coupling) + node)


RF_TABLES = {"device": "RF_INPUT", "fingers": "RF_FINGERS"}
NETLIST_LAYOUTS = {"device": "one card per device", "fingers": "one card per finger"}


def rf_input(l_um, w_um, freq, finger_um, layout="fingers"):
    """RF input figures of one quad device, interpolated in log W between the characterized widths."""
    if layout not in RF_TABLES:
        raise SizingError(f"unknown netlist layout '{layout}'")
    name = RF_TABLES[layout]
    table = globals()[name]
    lengths = sorted(table)
    if not lengths:
        raise SizingError(f"{name} holds no figures; run benches/study/rf_input.py")
    nearest = min(lengths, key=lambda length: abs(math.log(length / l_um)))
    if abs(math.log(nearest / l_um)) > 0.05:
        raise SizingError(f"no {name} figures for L = {l_um:g} um (they cover {lengths})")
    fingers = [finger for finger in table[nearest] if abs(finger - finger_um) < 1e-6]
    if not fingers:
        raise SizingError(f"no {name} figures for {finger_um:g} um fingers at L = {nearest:g} um "
                          f"(they cover {', '.join(f'{finger:g}' for finger in sorted(table[nearest]))} um)")
    rows = table[nearest][fingers[0]]
    widths = sorted(rows)
    if not widths:
        raise SizingError(f"no {name} figures for {finger_um:g} um fingers at L = {nearest:g} um")
    if not widths[0] <= w_um <= widths[-1]:
        raise SizingError(f"no {name} figures for W = {w_um:g} um in {finger_um:g} um fingers at L = {nearest:g} um "
                          f"(they cover {widths[0]:g} to {widths[-1]:g} um)")
    index = max(i for i in range(len(widths)) if widths[i] <= w_um)
    for width in widths[index:index + 2]:
        if freq not in rows[width]:
            raise SizingError(f"no {name} figures at {freq / 1e9:g} GHz for W = {width:g} um in {finger_um:g} um "
                              f"fingers at L = {nearest:g} um")
    if widths[index] == w_um:
        return rows[widths[index]][freq]
    low, high = widths[index], widths[index + 1]
    fraction = math.log(w_um / low) / math.log(high / low)
    return tuple(a + fraction * (b - a) for a, b in zip(rows[low][freq], rows[high][freq]))


def step_rise(load, output_cap, gm2, cgd2, gate_node, cgd, gate_resistor):
    """10-90 % rise of the output half for a step of rectified current.

    Two states, the output x and the gates g of one half:
    (Co + 2Cgd) x' - 2Cgd g' = -x/RL - 2gm g - I
    -Cgd x' + (Cn + Cgd) g' = -g/RB
    """
    m11, m12, m21, m22 = output_cap + cgd2, -cgd2, -cgd, gate_node + cgd
    a11, a12, a21, a22 = -1 / load, -gm2, 0.0, -1 / gate_resistor
    det = m11 * m22 - m12 * m21
    k11 = (m22 * a11 - m12 * a21) / det
    k12 = (m22 * a12 - m12 * a22) / det
    k21 = (-m21 * a11 + m11 * a21) / det
    k22 = (-m21 * a12 + m11 * a22) / det
    trace, determinant = k11 + k22, k11 * k22 - k12 * k21
    root = cmath.sqrt(trace ** 2 / 4 - determinant)
    first, second = trace / 2 + root, trace / 2 - root
    if abs(first - second) < 1e-9 * abs(first):
        second = first * (1 + 1e-6)

    # z = x - x_final starts at -x_final = (-1, 0) in units of the final value
    def response(time):
        e1, e2 = cmath.exp(first * time), cmath.exp(second * time)
        scalar = (first * e2 - second * e1) / (first - second)
        matrix = (e1 - e2) / (first - second)
        return 1 - (scalar + matrix * k11).real

    slowest = 1 / min(abs(first.real), abs(second.real))

    def crossing(level):
        steps = 400
        previous = 0.0
        for index in range(1, steps + 1):
            time = 20 * slowest * index / steps
            if response(time) >= level:
                low, high = previous, time
                for _ in range(50):
                    middle = (low + high) / 2
                    if response(middle) >= level:
                        high = middle
                    else:
                        low = middle
                return (low + high) / 2
            previous = time
        raise SizingError("the burst response does not settle")

    return crossing(0.9) - crossing(0.1)


def evaluate(design, table, spec, layout="fingers"):
    """Figures of a design at every corner, with the quad written as `layout` in the netlist."""
    result = Result(design, layout)
    finger = design.finger_um
    candidate = design.candidate
    w = design.w_um
    unit_w, unit_l, _ = TAIL_UNIT
    typical = spec.typical

    # RV keeps MT saturated at every corner. The cushion covers the error of the
    # table model in TAIL, which has reached 11 mV against ngspice on the schematic.
    needed = 0.0
    operating = {}
    for corner in spec.corners:
        tail = table.at_density(QUAD_DEVICE, 0, corner.process, corner.temp, unit_l, IBIAS / unit_w)
        tail["vgs_v"] += tail["gds_id"] / tail["gm_id"] * (TABLE_VDS - tail["vgs_v"])
        operating[corner.name] = tail
        v_tail = saturation_voltage(tail["gm_id"], corner.temp) + SATURATION_SPARE
        tail_current = IBIAS * candidate.ratio * (1 + tail["gds_id"] * (v_tail - tail["vgs_v"]))
        quad = table.at_density(QUAD_DEVICE, 1, corner.process, corner.temp, design.l_um, tail_current / 4 / w)
        drop = v_tail + BIAS_CUSHION + quad["vgs_v"] + body_effect(v_tail) - tail["vgs_v"]
        strip = rppd_unit(BIAS_RESISTOR[0], 10.0, corner.res, corner.temp) / rppd_unit(BIAS_RESISTOR[0], 10.0)
        needed = max(needed, drop / IBIAS / strip)
    bias_value = math.ceil(needed / BIAS_STEP) * BIAS_STEP
    design.bias_l_um = rppd_length(bias_value / BIAS_RESISTOR[1], BIAS_RESISTOR[0])

    for corner in spec.corners:
        tail = operating[corner.name]
        bias = design.bias_resistor(corner.res, corner.temp)
        tail_current = IBIAS * candidate.ratio
        for _ in range(4):
            quad = table.at_density(QUAD_DEVICE, 1, corner.process, corner.temp, design.l_um,
                                    tail_current / 4 / w)
            v_gate = tail["vgs_v"] + IBIAS * bias
            v_tail = v_gate - quad["vgs_v"]
            for _ in range(3):
                v_tail = v_gate - quad["vgs_v"] - body_effect(v_tail)
            tail_current = IBIAS * candidate.ratio * (1 + tail["gds_id"] * (v_tail - tail["vgs_v"]))
        load = design.load(corner.res, corner.temp)
        v_out = corner.vdd - load * tail_current / 2

        # the quad's own output conductance is in parallel with each load
        conductance = quad["gds_id"] * tail_current / 2
        effective = 1 / (1 / load + conductance)
        quad_margin = v_out - v_tail - saturation_voltage(quad["gm_id"], corner.temp) - SATURATION_SPARE
        tail_margin = v_tail - saturation_voltage(tail["gm_id"], corner.temp) - SATURATION_SPARE

        coupling = design.coupling(corner.cap, corner.temp)
        gate_resistor = design.gate_resistor(corner.res, corner.temp)
        gate_cap = quad["cgg_per_w"] * w
        cgd = quad["cgd_per_w"] * w
        curvature = quad["d2id_per_w"] * w
        shifts = {}
        for label, freq in CARRIERS.items():
            gain = abs(gate_amplitude(freq, coupling, gate_resistor, gate_cap, design.l_um, w, finger, layout))
            amplitude = gain * AMPLITUDE / 2
            shifts[label] = (effective * curvature * amplitude ** 2 / 2
                             * rf_input(design.l_um, w, freq, finger, layout)[2] * 1e3)

        gm = quad["gm_id"] * tail_current / 4
        rise = step_rise(effective, LOAD + OUTPUT_PARASITIC, 2 * gm, 2 * cgd, coupling + gate_cap - cgd, cgd,
                         gate_resistor) * 1e9

        # quarter-length load fault
        faulted_load = LOAD_UNITS * rppd_unit(LOAD_WIDTH_UM, quarter_length(design.load_l_um), corner.res,
                                              corner.temp)
        drain_step = (load - faulted_load) * tail_current / 2
        bend_slope, conductance_slope, input_slope = drain_slopes(corner.process, corner.temp)
        clean_gain = abs(gate_amplitude(CARRIERS["4g2"], coupling, gate_resistor, gate_cap, design.l_um, w, finger,
                                        layout))
        faulted_gain = abs(gate_amplitude(CARRIERS["4g2"], coupling, gate_resistor,
                                          gate_cap * math.exp(input_slope * drain_step), design.l_um, w, finger,
                                          layout))
        fault = fault_shift(shifts["4g2"], load, faulted_load, conductance, drain_step, bend_slope,
                            conductance_slope, (faulted_gain / clean_gain) ** 2)
        result.corners.append(CornerResult(
            corner, tail_current, quad, tail, load, v_tail, v_out, quad_margin, tail_margin, shifts, rise,
            fault, (tail_current + IBIAS) * 1e6))

        if corner is typical:
            result.typical_name = corner.name
            result.gate_tau = gate_resistor * (coupling + gate_cap)
            gain = effective * quad["gm_id"] * tail_current / 2
            beta = math.sqrt((BETA_AREA / math.sqrt(w * design.l_um)) ** 2 + (DW_SIGMA_UM / w) ** 2
                             + (DL_SIGMA_UM / design.l_um) ** 2)
            result.offset_terms_mv = {
                "threshold": gain * VT_AREA / math.sqrt(w * design.l_um) * 1e3,
                "current factor": effective * tail_current / 2 * beta * 1e3,
                "loads": effective * tail_current / 2 * math.sqrt(2) * rppd_mismatch(
                    LOAD_WIDTH_UM, design.load_l_um, LOAD_UNITS) * 1e3,
            }
    result.failures = check(result, spec)
    return result


def saturation_voltage(gm_id, temp):
    return max(2 / gm_id, 4 * thermal_voltage(temp))


def body_effect(v_source):
    return GAMMA * (math.sqrt(TWO_PHI_F + max(v_source, 0.0)) - math.sqrt(TWO_PHI_F))


# rules

def check(result, spec):
    """Reasons why a result breaks a sizing rule; empty when it keeps them all."""
    failures = []
    if result.l_um < MIN_L_UM:
        failures.append(f"quad L {result.l_um:g} um is under {MIN_L_UM:g} um")
    if result.load_area_um2 < MIN_LOAD_AREA_UM2:
        failures.append(f"load area {result.load_area_um2:.1f} um2 is under {MIN_LOAD_AREA_UM2:g} um2")
    low, high = GATE_TAU_WINDOW
    if not low <= result.gate_tau <= high:
        failures.append(f"RB (CC + Cgate) of {result.gate_tau * 1e9:.2f} ns is outside "
                        f"{low * 1e9:g} to {high * 1e9:g} ns")
    weakest = result.weakest_shift_mv
    if weakest < spec.shift_floor_mv:
        failures.append(f"weakest shift {weakest:.2f} mV is under {spec.shift_floor_mv:g} mV")
    if weakest > SHIFT_CEILING_MV:
        failures.append(f"weakest shift {weakest:.2f} mV is over {SHIFT_CEILING_MV:g} mV")
    if result.hf_ratio < spec.hf_floor:
        failures.append(f"hf ratio {result.hf_ratio:.3f} is under {spec.hf_floor:g}")
    if result.rise_ns > spec.rise_ceiling_ns:
        failures.append(f"rise {result.rise_ns:.1f} ns is over {spec.rise_ceiling_ns:g} ns")
    if result.headroom_v < 0:
        failures.append(f"a device is {-result.headroom_v * 1e3:.0f} mV short of saturation with "
                        f"{SATURATION_SPARE * 1e3:g} mV to spare")
    if result.supply_ua > spec.supply_ceiling_ua:
        failures.append(f"supply {result.supply_ua:.0f} uA is over {spec.supply_ceiling_ua:.0f} uA")
    if result.typical_supply_ua > SUPPLY_BUDGET_UA:
        failures.append(f"supply at typical {result.typical_supply_ua:.0f} uA is over the "
                        f"{SUPPLY_BUDGET_UA:g} uA budget")
    return failures


OBJECTIVES = (("offset_mv", "min"), ("hf_ratio", "max"), ("rise_ns", "min"), ("weakest_shift_mv", "max"),
              ("rf_cards", "min"))


def dominates(first, second, objectives=OBJECTIVES):
    better = False
    for name, sense in objectives:
        a, b = getattr(first, name), getattr(second, name)
        if sense == "max":
            a, b = -a, -b
        if a > b:
            return False
        if a < b:
            better = True
    return better


def pareto(results, objectives=OBJECTIVES):
    return [result for result in results
            if not any(dominates(other, result, objectives) for other in results if other is not result)]


def pick(front):
    """Least offset among the points that keep the weakest shift at PICK_SHIFT_MV or more."""
    if not front:
        raise SizingError("no candidate keeps every sizing rule")
    strong = [result for result in front if result.weakest_shift_mv >= PICK_SHIFT_MV]
    if strong:
        return min(strong, key=lambda result: (result.offset_mv, -result.hf_ratio, result.rise_ns)), (
            f"it has the least offset of the front points whose weakest shift is at least {PICK_SHIFT_MV:g} mV")
    return max(front, key=lambda result: result.weakest_shift_mv), (
        f"no front point reaches {PICK_SHIFT_MV:g} mV at the weakest corner, so the strongest was taken")


def grid_widths(finger):
    """Grid widths that are an even number of fingers; the others cannot be drawn."""
    widths = []
    for width in GRID_W_UM:
        try:
            quad_fingers(float(width), finger)
        except SizingError:
            continue
        widths.append(float(width))
    return widths


def grid(table):
    # shorter lengths fail their rule and have no RF input figures
    lengths = [length for length in table.lengths(QUAD_DEVICE, 1) if length >= MIN_L_UM]
    for l_um in lengths:
        for finger in GRID_FINGER_UM:
            for w_um in grid_widths(finger):
                for rl in GRID_RL_OHM:
                    for cc in GRID_CC_F:
                        for ratio in GRID_RATIO:
                            yield Candidate(w_um, l_um, finger, float(rl), cc, ratio)


def check_table(table, spec):
    lengths = table.lengths(QUAD_DEVICE, 1)
    if not lengths:
        raise SizingError(f"{table.source}: no {QUAD_DEVICE} sweeps with rfmode=1")
    for corner in spec.corners:
        for length in lengths:
            table.sweep(QUAD_DEVICE, 1, corner.process, corner.temp, length)
        table.sweep(QUAD_DEVICE, 0, corner.process, corner.temp, TAIL_UNIT[1])
        drain_slopes(corner.process, corner.temp)

    # RF figures over the whole grid, both netlist layouts
    for length in (length for length in lengths if length >= MIN_L_UM):
        for finger in GRID_FINGER_UM:
            widths = grid_widths(finger)
            if not widths:
                raise SizingError(f"no grid width is an even number of {finger:g} um fingers")
            for layout in RF_TABLES:
                for freq in CARRIERS.values():
                    for width in (widths[0], widths[-1]):
                        rf_input(length, width, freq, finger, layout)


def study(table, spec):
    """Every grid point, evaluated; points the table cannot bias are kept out with the reason."""
    check_table(table, spec)
    results, skipped = [], {}
    for candidate in grid(table):
        try:
            design = draw(candidate, table, spec)
            results.append(evaluate(design, table, spec))
        except OutsideTable as error:
            skipped[error.where] = skipped.get(error.where, 0) + 1
    return results, skipped


# output

def write_sizes(result, schematic, spec, path=SIZES):
    """The sizes, with the figures predicted for the split quad and for the schematic's cards."""
    design = result.design
    unit_w, unit_l, unit_ng = TAIL_UNIT
    bias_w, bias_units = BIAS_RESISTOR
    lines = [
        "# Generated by make size (python3 -m cupel.sizing) from cupel/data/gmid.csv and",
        "# signoff/squarer-ci.limits.toml. Do not edit. The schematic and the layout read it.",
        "",
        "[quad]",
        'names = ["M1", "M2", "M3", "M4"]',
        f'device = "{QUAD_DEVICE}"',
        "rfmode = 1",
        f"w_um = {design.w_um:g}",
        f"l_um = {design.l_um:g}",
        f"ng = {design.candidate.ng}",
        f"finger_um = {design.finger_um:g}",
        f"rows = {QUAD_ROWS}",
        f"dummy_ng = {QUAD_DUMMY_NG}",
        "",
        "[tail]",
        f'device = "{QUAD_DEVICE}"',
        f"unit_w_um = {unit_w:g}",
        f"unit_l_um = {unit_l:g}",
        f"unit_ng = {unit_ng}",
        f"ratio = {design.candidate.ratio}",
        f"dummy_ng = {TAIL_DUMMY_NG}",
        "",
        "[load]",
        'names = ["RLP", "RLN"]',
        f"w_um = {LOAD_WIDTH_UM:g}",
        f"l_um = {design.load_l_um:g}",
        f"units = {LOAD_UNITS}",
        f"dummies = {LOAD_DUMMIES}",
        f"quarter_l_um = {quarter_length(design.load_l_um):g}",
        f"ohm = {design.load():.0f}",
        "",
        "[coupling]",
        'names = ["CCP", "CCN"]',
        f"unit_um = {design.coupling_side_um:g}",
        f"units = {COUPLING_UNITS}",
        f"rows = {COUPLING_ROWS}",
        f"frame = {COUPLING_FRAME}",
        f"farad = {design.coupling():.4g}",
        "",
        "[replica]",
        'names = ["CR"]',
        f"unit_um = {design.coupling_side_um:g}",
        f"units = {REPLICA_UNITS}",
        f"farad = {REPLICA_UNITS * cmim_unit(design.coupling_side_um):.4g}",
        "",
        "[gate]",
        'names = ["RBP", "RBN", "RBR1", "RBR2"]',
        f"w_um = {GATE_RESISTOR_WIDTH_UM:g}",
        f"l_um = {design.gate_l_um:g}",
        f"dummies = {GATE_DUMMIES}",
        f"ohm = {design.gate_resistor():.0f}",
        "",
        "[bias]",
        'names = ["RV"]',
        f"w_um = {bias_w:g}",
        f"l_um = {design.bias_l_um:g}",
        f"units = {bias_units}",
        f"dummies = {BIAS_DUMMIES}",
        f"ohm = {design.bias_resistor():.0f}",
        "",
    ]
    for section, predicted in (("predicted", result), ("predicted_schematic", schematic)):
        lines += ["", f"[{section}]", f'netlist = "{NETLIST_LAYOUTS[predicted.layout]}"',
                  f"rf_cards = {predicted.rf_cards}"]
        for key, values in (
            ("shift_4g2_mv", [item.shifts_mv["4g2"] for item in predicted.corners]),
            ("hf_ratio", [item.hf_ratio for item in predicted.corners]),
            ("rise_ns", [item.rise_ns for item in predicted.corners]),
            ("fault_shift_4g2_mv", [item.fault_shift_mv for item in predicted.corners]),
        ):
            entries = ", ".join(f"{corner.name} = {value:.4g}" for corner, value in zip(spec.corners, values))
            lines.append(f"{key} = {{{entries}}}")
    lines.append(f"offset_3sigma_mv = {result.offset_mv:.3g}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_sizes(path=SIZES):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no sizes file; run `make size`")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    needed = {
        "quad": ("w_um", "l_um", "ng", "finger_um", "dummy_ng"),
        "tail": ("unit_w_um", "unit_l_um", "unit_ng", "ratio", "dummy_ng"),
        "load": ("w_um", "l_um", "units", "dummies", "ohm"),
        "coupling": ("unit_um", "units", "rows", "frame"),
        "replica": ("unit_um", "units"),
        "gate": ("w_um", "l_um", "dummies", "ohm"),
        "bias": ("w_um", "l_um", "units", "dummies", "ohm"),
    }
    for section, keys in needed.items():
        if not isinstance(data.get(section), dict):
            raise SizingError(f"{path}: no [{section}] section")
        for key in keys:
            value = data[section].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0 and key != "dummies":
                raise SizingError(f"{path}: [{section}] {key} is {value!r}, not a positive number")
    quad = data["quad"]
    if (not isinstance(quad["ng"], int) or quad["ng"] % 2
            or abs(quad["ng"] * quad["finger_um"] - quad["w_um"]) > 1e-6):
        raise SizingError(f"{path}: [quad] W = {quad['w_um']:g} um is not an even ng = {quad['ng']} of "
                          f"{quad['finger_um']:g} um fingers")
    return data


def table_rows(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, row in enumerate([header] + rows):
        for column, cell in enumerate(row):
            lines.append(f"   {'* -' if column == 0 else '  -'} {cell}")
    return lines


def front_rows(front, chosen, step=0.1):
    """The front thinned to its least-offset point per step of weakest shift, with the pick kept."""
    best = {}
    for result in front:
        key = math.floor(result.weakest_shift_mv / step + 1e-9)
        if key not in best or result.offset_mv < best[key].offset_mv:
            best[key] = result
    rows = set(map(id, best.values())) | {id(chosen)}
    return sorted((result for result in front if id(result) in rows),
                  key=lambda result: (result.weakest_shift_mv, result.offset_mv))


def write_front(front, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["w_um,l_um,finger_um,ng,rf_cards,ratio,rl_ohm,cc_f,offset_mv,hf_ratio,rise_ns,weakest_shift_mv"]
    for result in sorted(front, key=lambda result: (result.weakest_shift_mv, result.offset_mv)):
        design = result.design
        lines.append(f"{design.w_um:g},{design.l_um:g},{design.finger_um:g},{design.candidate.ng},"
                     f"{result.rf_cards},{design.candidate.ratio},{design.load():.0f},{design.coupling():.4g},"
                     f"{result.offset_mv:.3f},{result.hf_ratio:.4f},{result.rise_ns:.2f},"
                     f"{result.weakest_shift_mv:.3f}")
    path.write_text("\n".join(lines) + "\n")


def verdict_lines(result):
    verdicts = {}
    for item in result.corners:
        verdicts.setdefault(fault_verdict(item.fault_shift_mv), []).append(item.corner.name)
    lines = []
    if "yes" in verdicts:
        lines.append(f"The quarter-length load fault is predicted to be caught at {', '.join(verdicts['yes'])}.")
    else:
        lines.append("The quarter-length load fault is predicted to be caught at no ci corner.")
    if "too close" in verdicts:
        lines.append(f"At {', '.join(verdicts['too close'])} the prediction is too close to the limit to tell.")
    if "no" in verdicts:
        lines.append(f"At {', '.join(verdicts['no'])} the faulted shift is predicted to pass.")
    return lines


def finger_choices(feasible, table, spec):
    """The point each finger width would give under the same pick, with its schematic figures."""
    choices = []
    for finger in GRID_FINGER_UM:
        own = [result for result in feasible if abs(result.design.finger_um - finger) < 1e-9]
        if not own:
            choices.append((finger, None, None))
            continue
        best, _ = pick(pareto(own))
        choices.append((finger, best, evaluate(best.design, table, spec, "device")))
    return choices


def write_report(chosen, schematic, reason, front, feasible, choices, total, skipped, spec, path=REPORT,
                 front_path=None):
    design = chosen.design
    typical = next(result for result in chosen.corners if result.corner is spec.typical)
    quad = typical.quad
    unit_w, unit_l, unit_ng = TAIL_UNIT
    bias_w, bias_units = BIAS_RESISTOR
    weakest = min(chosen.corners, key=lambda result: result.shifts_mv["4g2"])
    slowest = max(chosen.corners, key=lambda result: result.rise_ns)
    schematic_weakest = min(schematic.corners, key=lambda result: result.shifts_mv["4g2"])
    v_gate = typical.v_tail + quad["vgs_v"] + body_effect(typical.v_tail)
    gate_cap = quad["cgg_per_w"] * design.w_um
    inputs = {}
    for layout in ("fingers", "device"):
        ratio, tau, _ = rf_input(design.l_um, design.w_um, CARRIERS["4g2"], design.finger_um, layout)
        gain = abs(gate_amplitude(CARRIERS["4g2"], design.coupling(), design.gate_resistor(), gate_cap,
                                  design.l_um, design.w_um, design.finger_um, layout))
        inputs[layout] = (ratio * gate_cap, tau / (ratio * gate_cap), ratio, gain)

    lines = [
        ".. Generated by make size (python3 -m cupel.sizing). Do not edit.",
        "",
        "Squarer sizing",
        "==============",
        "",
        "The sizing code reads the gm/ID tables and the corners and rows of the ci",
        "specification, evaluates a grid of quad sizes and finger widths, loads,",
        "coupling capacitors and tail ratios, and writes the point it picks to",
        "``cells/squarer/sizes.toml``. Every figure here is a prediction of that code",
        "(``make size``), not a simulation.",
        "",
        "Both extractors write the quad with one RF card per finger, and the rules are",
        "held on that netlist. The schematic keeps one card of ng fingers per device,",
        "which the kit's RF card simulates differently, so its figures are given too.",
        "",
        "Chosen sizes",
        "------------",
        "",
    ]
    lines += table_rows(["Element", "Instances", "Size", "At tt, 27 C"], [
        ["quad", "M1 to M4", f"W = {design.w_um:g} um in {design.candidate.ng} fingers of {design.finger_um:g} um, "
         f"L = {design.l_um:g} um, rfmode=1", f"ID = {typical.tail_current / 4 * 1e6:.1f} uA, "
         f"gm/ID = {quad['gm_id']:.1f} /V"],
        ["tail mirror", "MR, MT", f"unit W = {unit_w:g} um in {unit_ng} fingers, L = {unit_l:g} um, "
         f"1 : {design.candidate.ratio}", f"IT = {typical.tail_current * 1e6:.1f} uA"],
        ["loads", "RLP, RLN", f"{LOAD_UNITS} rppd strips of {LOAD_WIDTH_UM:g} x {design.load_l_um:g} um each "
         f"({design.load_area_um2:.0f} um2)", f"{design.load() / 1e3:.3f} kohm"],
        ["coupling", "CCP, CCN", f"{COUPLING_UNITS} cap_cmim units of {design.coupling_side_um:g} um each",
         f"{design.coupling() * 1e12:.3f} pF"],
        ["replica gate", "CR", f"{REPLICA_UNITS} units of {design.coupling_side_um:g} um",
         f"{REPLICA_UNITS * cmim_unit(design.coupling_side_um) * 1e12:.3f} pF"],
        ["gate resistors", "RBP, RBN, RBR1, RBR2", f"rppd {GATE_RESISTOR_WIDTH_UM:g} x {design.gate_l_um:g} um",
         f"{design.gate_resistor() / 1e3:.3f} kohm each"],
        ["bias resistor", "RV", f"{bias_units} rppd strips of {bias_w:g} x {design.bias_l_um:g} um",
         f"{design.bias_resistor() / 1e3:.2f} kohm"],
    ])
    lines += [
        "",
        f"VG is the IBIAS pin, at {v_gate:.3f} V at tt, with TAIL at {typical.v_tail:.3f} V. RB (CC + Cgate) is",
        f"{chosen.gate_tau * 1e9:.2f} ns, which puts the high-pass corner of the gate network at",
        f"{1 / (2 * math.pi * chosen.gate_tau) / 1e6:.0f} MHz.",
        "",
        f"The quad and its dummies are {chosen.rf_cards} RF cards in the extracted netlist and "
        f"{schematic.rf_cards} in the schematic.",
        f"At 4.2 GHz and tt each quad gate has a Cgg of {gate_cap * 1e15:.0f} fF from the tables, and takes:",
        "",
    ]
    rows = []
    for layout, label in (("fingers", "one card per finger"), ("device", "one card per device")):
        cap, resistance, ratio, gain = inputs[layout]
        rows.append([label, f"{cap * 1e15:.0f}", f"{resistance:.0f}", f"{ratio:.3f}", f"{gain:.3f}"])
    lines += table_rows(["Quad written as", "Series C (fF)", "Series R (ohm)", "Of Cgg",
                         "Gate over open-circuit source"], rows)
    lines += [
        "",
        "Predicted figures per corner",
        "----------------------------",
        "",
        "Shifts are for 30 mV peak differential from the 100 ohm source with 1 pF on",
        "each output, with the quad as extracted (one RF card per finger). The faulted",
        "shift is shift_4g2 with every load strip cut to a quarter of its length and its",
        "heads kept. It is moved from the clean shift by the load and by the rise of the",
        "drains, which lowers gds/ID and raises ID'' and the gate amplitude. The fault",
        f"counts as caught where the prediction stays under {FAULT_CAUGHT_MV:g} mV with {SHIFT_ERROR * 100:g} % to spare for",
        "the error of the model, and as missed where it stays over with the same margin.",
        "Headroom is the least VDS - VDSAT - 100 mV over M1 to M4 and MT.",
        "",
    ]
    rows = []
    for result in chosen.corners:
        rows.append([result.corner.name, f"{result.shifts_mv['3g1']:.2f}", f"{result.shifts_mv['4g2']:.2f}",
                     f"{result.shifts_mv['5g3']:.2f}", f"{result.hf_ratio:.3f}", f"{result.rise_ns:.1f}",
                     f"{result.fault_shift_mv:.2f}", fault_verdict(result.fault_shift_mv),
                     f"{min(result.quad_margin, result.tail_margin) * 1e3:.0f}", f"{result.supply_ua:.0f}"])
    lines += table_rows(["Corner", "Shift 3.1 GHz (mV)", "Shift 4.2 GHz (mV)", "Shift 5.3 GHz (mV)", "hf ratio",
                         "Rise (ns)", "Faulted shift (mV)", "Fault caught", "Headroom (mV)", "Supply (uA)"], rows)
    lines += [
        "",
        f"The weakest shift is {weakest.shifts_mv['4g2']:.2f} mV at {weakest.corner.name} and the slowest rise",
        f"{slowest.rise_ns:.1f} ns at {slowest.corner.name}.",
    ]
    lines += verdict_lines(chosen)
    lines += [
        "",
        "The same sizes with the schematic's one card per device give the figures",
        "below. The rise, headroom and supply do not depend on how the quad is written,",
        "because they take the gate capacitance at low frequency.",
        "",
    ]
    rows = []
    for result, split in zip(schematic.corners, chosen.corners):
        change = 100 * (split.shifts_mv["4g2"] / result.shifts_mv["4g2"] - 1)
        rows.append([result.corner.name, f"{result.shifts_mv['3g1']:.2f}", f"{result.shifts_mv['4g2']:.2f}",
                     f"{result.shifts_mv['5g3']:.2f}", f"{result.hf_ratio:.3f}", f"{change:+.1f} %",
                     f"{result.fault_shift_mv:.2f}", fault_verdict(result.fault_shift_mv)])
    lines += table_rows(["Corner", "Shift 3.1 GHz (mV)", "Shift 4.2 GHz (mV)", "Shift 5.3 GHz (mV)", "hf ratio",
                         "Split against it", "Faulted shift (mV)", "Fault caught"], rows)
    lines += [
        "",
        f"On the schematic the weakest shift is {schematic_weakest.shifts_mv['4g2']:.2f} mV at "
        f"{schematic_weakest.corner.name}.",
    ]
    lines += verdict_lines(schematic)
    lines += [
        "",
        "Offset",
        "------",
        "",
        "The offset is estimated at the typical corner, where the Monte Carlo run is.",
        "Its mean is zero, because the two halves are drawn alike, so the row reads",
        "3 sigma.",
        "",
    ]
    rows = [[name, f"{value:.2f}"] for name, value in chosen.offset_terms_mv.items()]
    rows.append(["mean magnitude + 3 sigma", f"{chosen.offset_mv:.2f}"])
    lines += table_rows(["Term", "Sigma at the output (mV)"], rows)
    verdict = "meets" if chosen.offset_mv <= spec.offset_limit_mv else "misses"
    lines += [
        "",
        f"The estimate {verdict} the {spec.offset_limit_mv:g} mV stretch row.",
        "",
        "Finger width",
        "------------",
        "",
        "Each row is the point that the same pick takes among the points of one finger",
        "width that keep every rule. RF cards count the quad and its dummies as the",
        "extractors write them. The weakest shift is given as extracted and on the",
        "schematic.",
        "",
    ]
    rows = []
    for finger, best, card in choices:
        if best is None:
            rows.append([f"{finger:g}", "no point keeps every rule", "", "", "", "", "", ""])
            continue
        mark = " (picked)" if best is chosen else ""
        rows.append([f"{finger:g}{mark}", f"{best.design.w_um:g} x {best.design.l_um:g}, ng = {best.design.candidate.ng}",
                     f"{best.rf_cards}", f"{best.design.load() / 1e3:.2f} k, {best.design.coupling() * 1e12:.2f} p, "
                     f"1:{best.design.candidate.ratio}", f"{best.offset_mv:.2f}", f"{best.weakest_shift_mv:.2f}",
                     f"{card.weakest_shift_mv:.2f}", f"{best.hf_ratio:.3f}"])
    lines += table_rows(["Finger (um)", "W x L (um)", "RF cards", "RL, CC, ratio", "Offset (mV)",
                         "Weakest shift (mV)", "On the schematic (mV)", "hf ratio"], rows)
    lines += [
        "",
        "Pareto front",
        "------------",
        "",
        f"The grid held {total} points, of which {total - sum(skipped.values())} could be biased from the tables at",
        f"every corner. {len(feasible)} of those kept every rule, and {len(front)} of these are on the front",
        "of offset, hf ratio, rise, weakest shift and RF cards. The table lists the",
        "front point of least offset in each 0.1 mV step of weakest shift.",
        "",
    ]
    rows = []
    for result in front_rows(front, chosen):
        mark = " (picked)" if result is chosen else ""
        rows.append([f"{result.design.candidate.label()}{mark}", f"{result.rf_cards}", f"{result.offset_mv:.2f}",
                     f"{result.hf_ratio:.3f}", f"{result.rise_ns:.1f}", f"{result.weakest_shift_mv:.2f}"])
    lines += table_rows(["Point", "RF cards", "Offset (mV)", "hf ratio", "Rise (ns)", "Weakest shift (mV)"], rows)
    lines += ["", f"The point was picked because {reason}."]
    if front_path:
        lines += [f"The whole front is written to ``{front_path}``."]
    if skipped:
        lines += ["", "Grid points outside the tables, by the first sweep they left:", ""]
        lines += [f"* {where}: {count}" for where, count in sorted(skipped.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the squarer from the gm/ID tables and the specification.")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--spec", type=Path, default=SPEC)
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--front", type=Path, default=FRONT)
    args = parser.parse_args(argv)
    try:
        spec = read_spec(args.spec)
        table = read_gmid(args.table)
        results, skipped = study(table, spec)
        feasible = [result for result in results if not result.failures]
        front = pareto(feasible)
        chosen, reason = pick(front)
        schematic = evaluate(chosen.design, table, spec, "device")
        choices = finger_choices(feasible, table, spec)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    write_sizes(chosen, schematic, spec, args.sizes)
    write_front(front, args.front)
    shown = args.front.relative_to(ROOT) if args.front.is_relative_to(ROOT) else args.front
    write_report(chosen, schematic, reason, front, feasible, choices, len(results) + sum(skipped.values()), skipped,
                 spec, args.report, shown)
    print(f"sizing: picked {chosen.design.candidate.label()}, {chosen.rf_cards} RF cards, weakest shift "
          f"{chosen.weakest_shift_mv:.2f} mV as extracted and {schematic.weakest_shift_mv:.2f} mV on the schematic, "
          f"offset {chosen.offset_mv:.2f} mV, hf ratio {chosen.hf_ratio:.3f}, rise {chosen.rise_ns:.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
