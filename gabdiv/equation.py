"""Charge-division transfer of the Gabdiv channel."""

VREFH = 2.5
VREFL = 0.5
C_REF = 125e-12
C_COUPLING = 2e-12
# on-chip capacitance of each pin at tt, as the datasheet gives it
NODE_NOMINAL = {"cref": 1.31e-12, "dp": 5.91e-12, "dn": 5.91e-12}


def held_voltage(c_ref, c_x, vrefh=VREFH, vrefl=VREFL):
    """Voltage of the joined node after C_ref at vrefh shares its charge with C_x at vrefl."""
    if c_ref <= 0 or c_x <= 0:
        raise ValueError("capacitances must be above zero")
    return (vrefh * c_ref + vrefl * c_x) / (c_ref + c_x)


def ideal_outputs(c_dp, c_dn, node, vrefh=VREFH, vrefl=VREFL):
    """Ideal held V(D+) and V(D-) from the sensor values and the measured node capacitances.

    node holds the on-chip capacitance of each pin under the keys cref, dp and dn.
    """
    c_r = C_REF + node["cref"]
    v_p = held_voltage(c_r, c_dp + C_COUPLING + node["dp"], vrefh, vrefl)
    v_n = held_voltage(c_r, c_dn + C_COUPLING + node["dn"], vrefh, vrefl)
    return v_p, v_n
