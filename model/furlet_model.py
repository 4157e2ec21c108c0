"""Equations of the Furlet macro: transfer error, cell-potential offset, wake-up and output noise."""

import math
from dataclasses import dataclass, field

import numpy as np

from measure import sum_of_squares

# pin levels
PIN_RANGE = (0.3, 0.9)         # V, the IOUT pin range the transfer rows hold
FIT_PINS = (0.45, 0.75)        # V, pin levels of the fit sweeps in benches/model/core_fit.sp
RECHARGE_LEVEL = 0.9           # V, WE level of the recharge reading, 100 mV under VREF (core_limits.sp)

# cell, as benches/cell.spice draws it
CELL_POTENTIAL = 0.5           # V, VREF - VSET in every bench
CELL_RS = 1e3                  # ohm, solution resistance
CELL_RCT = 1e6                 # ohm, charge-transfer resistance

# wake-up
CE_EN_DELAY = 25e-6            # s, EN to CE_EN at DELAY = 2 with CLK at 1 MHz (sequencer RTL)
SETTLE_BAND = 0.02             # IOUT within 2% of its settled value, as the wake-up rows read it
WAKE_CURRENT = 100e-9          # A, IWE of the timed wake-up in the wakeup bench

# kit matching coefficients, mV um, for the threshold sigma of one device A / sqrt(W L)
MATCHING = {"pfet_01v8": 5.86, "nfet_01v8": 3.36}

# Control amplifier devices whose threshold mismatch moves the cell potential: name, kit device and
# gate area in um^2 (furlet_ctrl schematic). A stack or a group of parallel strings counts as one
# device of the summed area.
OFFSET_DEVICES = [
    ("xmpre", "pfet_01v8", 35 * 2),
    ("xmpset", "pfet_01v8", 35 * 2),
    ("xmpref", "pfet_01v8", 35 * 2),
    ("xmpwe", "pfet_01v8", 35 * 2),
    ("xmnfref", "nfet_01v8", 20 * 20),
    ("xmnfwe", "nfet_01v8", 20 * 20),
    ("xmnsref", "nfet_01v8", 5 * 20),
    ("xmnswe", "nfet_01v8", 5 * 20),
    ("xmnbl", "nfet_01v8", 4 * 4 * 8),
    ("xmnbr", "nfet_01v8", 4 * 4 * 8),
    ("xmptl", "pfet_01v8", 2 * 4 * 1 * 8),
    ("xmptr", "pfet_01v8", 2 * 4 * 1 * 8),
]

# devices whose gm the macro deck shows
GM_DEVICES = ["xmpre", "xmpset", "xmpref", "xmpwe", "xmptl1[0]", "xmptr1[0]",
              "xmnfref", "xmnfwe", "xmnsref", "xmnswe", "xmnbl1", "xmnbr1"]


@dataclass
class Parameters:
    corner: str
    temp: float                      # C, the run's temperature
    extracted: bool                  # core from its layout, or from its schematic
    current: np.ndarray              # A, IWE of the core fit sweep (core_fit.sp)
    copy_ratio: np.ndarray           # IOUT/IWE with the pin at the WE level, leakage taken out (core_fit.sp)
    conductance: np.ndarray          # S, dIOUT/dV(IOUT) between the fit pin levels (core_fit.sp)
    we_level: np.ndarray             # V, V(WE) over the sweep (core_fit.sp)
    leak_temp: np.ndarray            # C, temperatures of the leakage sweep (core_limits.sp)
    leak_we: np.ndarray              # A, sourced out of WE in power-down at 1.0 V (core_limits.sp)
    leak_out: np.ndarray             # A, rows: out of IOUT in power-down at the two ends of PIN_RANGE (core_limits.sp)
    recharge: float                  # A, the sense array's current into WE at RECHARGE_LEVEL (core_limits.sp)
    sink: float                      # A, the control amplifier's net CE sink with a relaxed cell (benches/sink.sp)
    branch_c: float                  # F, the compensation branch from CE to WE (ctrl_limits.sp)
    branch_r: float                  # ohm, its series resistance (ctrl_limits.sp)
    regulation_hz: float             # Hz, 3 dB corner of the core's IOUT/IWE at 100 nA (core_fit.sp)
    settle_cdl: np.ndarray           # F, cells of the macro's AC runs (macro.sp)
    settle_hz: np.ndarray            # Hz, 3 dB corner of IOUT/IFAR at each (macro.sp)
    noise_frequency: np.ndarray      # Hz (core_fit.sp, macro.sp)
    core_noise: np.ndarray           # A/rtHz, IOUT noise of the core alone (core_fit.sp)
    cell_noise: np.ndarray           # V/rtHz, noise of V(WE) - V(RE) in the macro (macro.sp)
    gm: dict = field(default_factory=dict)   # S, control amplifier devices (macro.sp)
    offset_systematic: float = 0.0   # mV, cell potential less CELL_POTENTIAL at 100 nA (macro.sp)

    def to_json(self):
        return {name: (value.tolist() if isinstance(value, np.ndarray) else value)
                for name, value in self.__dict__.items()}

    @classmethod
    def from_json(cls, data):
        return cls(**{name: (np.array(value) if isinstance(value, list) else value) for name, value in data.items()})


def along(parameters, values, current):
    """A fitted quantity at any current, straight lines in log current."""
    return np.interp(np.log(current), np.log(parameters.current), values)


def leakage(parameters, temp, pin):
    """Leakage out of WE and out of IOUT at a temperature and pin level, A."""
    we = np.interp(temp, parameters.leak_temp, parameters.leak_we)
    low, high = (np.interp(temp, parameters.leak_temp, row) for row in parameters.leak_out)
    out = low + (high - low) * (pin - PIN_RANGE[0]) / (PIN_RANGE[1] - PIN_RANGE[0])
    return we, out


def transfer_error(parameters, current, pin, temp=None):
    """IOUT/IWE - 1, signed, for IWE at the WE pin and the IOUT pin held at pin volts.

    IWE = I_sense + leak_we and IOUT = K I_sense + g (V_pin - V_WE) + leak_out, with the copy
    ratio K and output conductance g of the fit sweeps at the run's own temperature.
    """
    temp = parameters.temp if temp is None else temp
    current = np.asarray(current, dtype=float)
    ratio = along(parameters, parameters.copy_ratio, current)
    conductance = along(parameters, parameters.conductance, current)
    we_level = along(parameters, parameters.we_level, current)
    leak_we, leak_out = leakage(parameters, temp, pin)
    iout = ratio * (current - leak_we) + conductance * (pin - we_level) + leak_out
    return iout / current - 1


def offset_sigma(parameters):
    """Cell-potential sigma in mV from the devices' threshold mismatch, each referred to the RE pair.

    A current error dI at the first stage's output is undone by dI/gm_RE at RE, so a device adds
    sigma_VT gm/gm_RE. The WE pair and its followers move the cell potential by gm_WE/gm_RE, and a
    follower sink moves its follower by gm_sink/gm_follower. A stack's gm is that of its top device.
    """
    gm = parameters.gm
    gm_re = (gm["xmpre"] + gm["xmpset"]) / 2
    gm_we = (gm["xmpref"] + gm["xmpwe"]) / 2
    referral = {
        "xmpre": gm["xmpre"] / gm_re,
        "xmpset": gm["xmpset"] / gm_re,
        "xmpref": gm["xmpref"] / gm_re,
        "xmpwe": gm["xmpwe"] / gm_re,
        "xmnfref": gm_we / gm_re,
        "xmnfwe": gm_we / gm_re,
        "xmnsref": gm["xmnsref"] / gm["xmnfref"] * gm_we / gm_re,
        "xmnswe": gm["xmnswe"] / gm["xmnfwe"] * gm_we / gm_re,
        "xmnbl": gm["xmnbl1"] / gm_re,
        "xmnbr": gm["xmnbr1"] / gm_re,
        "xmptl": 2 * gm["xmptl1[0]"] / gm_re,
        "xmptr": 2 * gm["xmptr1[0]"] / gm_re,
    }
    return sum_of_squares(MATCHING[kind] / math.sqrt(area) * referral[name] for name, kind, area in OFFSET_DEVICES)


def charging_current(parameters, current=WAKE_CURRENT):
    """The CE sink, or the sense array if that is smaller, less the Faradaic current that runs alongside."""
    charging = min(parameters.recharge, parameters.sink) - current
    if charging <= 0:
        raise ValueError(f"no recharge current left at {current:g} A")
    return charging


def recharge_time(parameters, cdl, current=WAKE_CURRENT):
    """The relaxed double layer charged back to the cell potential.

    The branch is cut from CE through a short sleep and keeps its charge. At CE_EN it shares that charge with
    the double layer, so the sink still has to bring Cdl times the cell potential, and nothing for the branch.
    A power-up, or a long sleep in which the branch's charge leaks away, is left out.
    """
    return np.asarray(cdl) * CELL_POTENTIAL / charging_current(parameters, current)


def settle_time(parameters, cdl):
    """Loop settling after the recharge, first order at the 3 dB corner of IOUT/IFAR at that Cdl."""
    corner = np.exp(np.interp(np.log(cdl), np.log(parameters.settle_cdl), np.log(parameters.settle_hz)))
    return math.log(1 / SETTLE_BAND) / (2 * math.pi * corner)


def wakeup_time(parameters, cdl, current=WAKE_CURRENT):
    """EN to IOUT within SETTLE_BAND: the bias wait, the recharge, then the loops."""
    return CE_EN_DELAY + recharge_time(parameters, cdl, current) + settle_time(parameters, cdl)


def cell_admittance(frequency, cdl):
    """WE to RE admittance of the Randles cell, S."""
    layer = 1 / (1 / CELL_RCT + 2j * math.pi * np.asarray(frequency) * cdl)
    return 1 / (CELL_RS + layer)


def branch_admittance(parameters, frequency):
    """CE to WE admittance of the control amplifier's compensation branch, S."""
    capacitor = 2j * math.pi * np.asarray(frequency) * parameters.branch_c
    return capacitor / (1 + parameters.branch_r * capacitor)


def through_cell(parameters, frequency, cell_noise, cdl=100e-12):
    """IOUT noise density, A/rtHz, of the cell-potential noise driven through the cell and the branch beside it."""
    admittance = cell_admittance(frequency, cdl) + branch_admittance(parameters, frequency)
    return cell_noise * np.abs(admittance)


def output_noise(parameters, frequency=None, cdl=100e-12):
    """IOUT noise density, A/rtHz: the core's own, plus the cell-potential noise through the cell."""
    frequency = parameters.noise_frequency if frequency is None else np.asarray(frequency)
    core = np.interp(np.log(frequency), np.log(parameters.noise_frequency), np.log(parameters.core_noise))
    cell = np.interp(np.log(frequency), np.log(parameters.noise_frequency), np.log(parameters.cell_noise))
    return np.sqrt(np.exp(core) ** 2 + through_cell(parameters, frequency, np.exp(cell), cdl) ** 2)
