"""The process kit: its device names, the size limits of the devices used here, their mismatch."""

PREFIX = "sky130_fd_pr__"

# Smallest drawn W and L (um) that the kit's ngspice models accept ("could not find a valid
# modelname" below them) and that its DRC allows; pfet_01v8_lvt has no bin under L = 0.35 um.
LIMITS_UM = {
    "nfet_01v8": {"w_min": 0.42, "l_min": 0.15},
    "pfet_01v8": {"w_min": 0.42, "l_min": 0.15},
    "nfet_01v8_lvt": {"w_min": 0.42, "l_min": 0.15},
    "pfet_01v8_lvt": {"w_min": 0.42, "l_min": 0.35},
}
# Largest finger that the layout generators are asked for, and the most fingers or copies.
W_MAX_UM = 20.0
L_MAX_UM = 10.0
NF_MAX = 16
M_MAX = 16


def check_device(name, model, w_um, l_um, nf=1, m=1):
    """Raise ValueError, naming the device, when a size is outside what the kit accepts."""
    if model not in LIMITS_UM:
        raise ValueError(f"{name}: model {model!r} is not one of {', '.join(sorted(LIMITS_UM))}")
    limit = LIMITS_UM[model]
    for key, value in (("w_um", w_um), ("l_um", l_um)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"{name}: {key} = {value!r} is not a number")
    for key, value, most in (("nf", nf, NF_MAX), ("m", m, M_MAX)):
        if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= most:
            raise ValueError(f"{name}: {key} = {value!r} is not a whole number from 1 to {most}")
    if not limit["w_min"] <= w_um <= W_MAX_UM:
        raise ValueError(f"{name}: {model} W = {w_um} um per finger is outside {limit['w_min']} to {W_MAX_UM} um")
    if not limit["l_min"] <= l_um <= L_MAX_UM:
        raise ValueError(f"{name}: {model} L = {l_um} um is outside {limit['l_min']} to {L_MAX_UM} um")

# Mismatch of one device's threshold, A_VT in mV um, as the plan's design notes give them (measured
# on this kit with MC_MM_SWITCH = 1); the Pelgrom fit of `size` must land within 10% of these.
AVT_MV_UM = {
    "nfet_01v8": 3.36,
    "pfet_01v8": 5.86,
    "nfet_01v8_lvt": 5.46,
    "pfet_01v8_lvt": 10.89,
}
