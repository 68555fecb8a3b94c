"""Gate-drive part of the loss model: charge that both chains draw in one packet."""
from harvester import model_bench, packets, spice

# nominal packet at vIN 0.40 V; the charge above leakage does not depend on the phase lengths
TIMING = {"ontime": 0.6e-6, "drain_command": 0.3e-6}


def main():
    run = packets.corner()
    netlist = spice.environment("SIGNOFF_NETLIST")
    vbat = float(spice.environment("SIGNOFF_VDD"))
    charge = model_bench.chain_charge(run["folder"], spice.header(run["header"]), netlist, TIMING)
    print(f"gate_charge_pc = {charge * 1e12:.6g}")
    print(f"gate_loss_pj = {charge * vbat * 1e12:.6g}")
    print(f"gate_switched_pf = {charge / vbat * 1e12:.6g}")


if __name__ == "__main__":
    spice.command(main, "gate")
