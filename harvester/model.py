"""Loss model of the fixed packet: energy drawn from the cell, and its four losses, per packet."""
from dataclasses import dataclass

INDUCTANCE = 47e-6
INDUCTOR_RESISTANCE = 5.6
REFERENCE_VIN = 0.4


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, each from its own run."""

    vbat: float            # V
    ipk: float             # A, peak inductor current of the trimmed packet at REFERENCE_VIN
    ioff: float            # A, inductor current when MP turns off
    energize: float        # s, tE at REFERENCE_VIN
    drain: float           # s, tD at REFERENCE_VIN
    rmn: float             # ohm
    rmp: float             # ohm
    gate_charge: float     # C drawn by both chains in one packet
    ontime_charge: float   # C drawn by the one-shot above idle in one on-time
    ontime_runs: float     # on-times per packet, the energize one and those of the holdoff
    detector_charge: float # C drawn by the detector above idle while enabled and armed
    idle_current: float    # A from VBAT with no packets


@dataclass(frozen=True)
class Packet:
    """One packet at a given vIN: its times and the energy it takes from the input."""

    vin: float
    energize: float
    drain: float
    energy: float


@dataclass(frozen=True)
class Losses:
    ohmic: float
    gate: float
    controller: float
    quiescent: float

    @property
    def total(self):
        return self.ohmic + self.gate + self.controller + self.quiescent


def packet(parameters, vin=REFERENCE_VIN):
    """The trimmed packet at vin.

    The one-shot holds iPK, so tE scales as 1/vIN, and the drain runs against VBAT - vIN.
    The current rises from zero to iPK and falls to iOFF, so the charge drawn is two trapezoids.
    """
    energize = parameters.energize * REFERENCE_VIN / vin
    drain = parameters.drain * (parameters.vbat - REFERENCE_VIN) / (parameters.vbat - vin)
    charge = parameters.ipk * energize / 2 + (parameters.ipk + parameters.ioff) * drain / 2
    return Packet(vin, energize, drain, vin * charge)


def ohmic(parameters, each):
    """Triangle current: its mean square is iPK^2 / 3 over each phase."""
    square = parameters.ipk ** 2 / 3
    return square * (INDUCTOR_RESISTANCE * (each.energize + each.drain)
                     + parameters.rmn * each.energize + parameters.rmp * each.drain)


def gate_drive(parameters):
    return parameters.gate_charge * parameters.vbat


def controller(parameters):
    """One-shot over its on-times, and the detector while enabled and armed."""
    charge = parameters.ontime_charge * parameters.ontime_runs + parameters.detector_charge
    return charge * parameters.vbat


def quiescent(parameters, each, cell_power):
    """Idle current over one packet period, which is the packet's energy over the cell power."""
    return parameters.idle_current * parameters.vbat * each.energy / cell_power


def losses(parameters, cell_power, vin=REFERENCE_VIN):
    each = packet(parameters, vin)
    return Losses(ohmic(parameters, each), gate_drive(parameters), controller(parameters),
                  quiescent(parameters, each, cell_power))


def efficiency(parameters, cell_power, vin=REFERENCE_VIN):
    """Net battery energy over cell energy, per packet, in percent."""
    each = packet(parameters, vin)
    return 100 * (1 - losses(parameters, cell_power, vin).total / each.energy)


def packet_rate(parameters, cell_power, vin=REFERENCE_VIN):
    return cell_power / packet(parameters, vin).energy
