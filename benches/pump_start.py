"""Operating point of the bias block and the parked pump, as the start of a run of pump_cycles.sp."""

import lock
import snalp_sim

# ngspice finds no DC operating point for the detector's TSPC stages, so its instance sits here with
# every pin at 0 V, where it only draws its mismatch: the instances stand in the order of
# pump_cycles.sp, so both decks give every device the same draw. The pump's switch pins are parked as
# the detector leaves them between edges.
OP_DECK = """* Bias block and parked pump: operating point
.include header.sp
.include cells.sp
.include start_case.sp
.include start_hints.sp

vsup vdd 0 {vdd}
vhi hi 0 {vdd}

xpfd 0 0 dead_up dead_upb dead_dn dead_dnb 0 0 pfd
xcp up upb dn dnb vctrl icp0 icp1 icp2 amp_en pump_en iunit ibias_amp vdd 0 cp
xlpf vctrl vctrl lpf
xbias ibias_vco ibias_amp iunit vdd 0 bias
Nring ibias_vco ibias_vco vdd vdd pmos_rvt l=40n nfin=2

* pump parked, vctrl held
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vctrl vctrl 0 {vstart}

* static controls through 10 kohm, as in the cycle deck
vc0 c0 0 {code0*vdd}
vc1 c1 0 {code1*vdd}
vc2 c2 0 {code2*vdd}
vamp amp_src 0 {amp*vdd}
ricp0 c0 icp0 10k
ricp1 c1 icp1 10k
ricp2 c2 icp2 10k
ramp_en amp_src amp_en 10k
rpump_en hi pump_en 10k

.options rshunt=1e10
.control
op
print all
.endc
.end
"""

PORTS = ("iunit", "ibias_amp", "ibias_vco", "icp0", "icp1", "icp2", "amp_en", "pump_en")
BLOCKS = ("xbias.", "xcp.")
# the cycle deck starts these at vstart itself
OWN = ("xcp.idle", "xcp.rep", "xcp.vctrl_avg")
REQUIRED = ("iunit", "ibias_amp", "xbias.ga", "xbias.n1", "xcp.vtrim")
# bias.sp notes a dead solution of its core and of its unit-current servo. Dead, they leave xbias.n1
# and iunit near 0 V. Running, these sit at 0.28 to 0.38 V and 0.36 to 0.44 V over the corners and
# seeds. No solve here has found a dead one yet, even from a .nodeset near it.
RUNNING = {"xbias.n1": 0.1, "iunit": 0.1}
# ngspice's fallbacks after gmin stepping, which nearly every solve needs and so goes unreported
LATE_METHODS = {"source stepping completed": "source stepping", "transient op finished successfully": "transient op"}


def case_text(vdd, code, vstart, mode, sigma):
    bits = [(code >> k) & 1 for k in range(3)]
    return (f".param mm_sigma={sigma:g}\n"
            f".param code0={bits[0]} code1={bits[1]} code2={bits[2]}\n"
            f".param vstart={vstart:.6g} amp={1 if mode == 'servo' else 0}\n")


def parse_print_all(text):
    """Node voltages of the bias block, the pump and their ports from an ngspice 'print all'.

    Device-internal nodes are left out: .ic cannot name them."""
    values = {name: value for name, value in lock.parse_print_all(text, prefix="").items()
              if name.startswith(BLOCKS) or name in PORTS}
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise snalp_sim.SimulationError(f"the operating point has no {', '.join(missing)}")
    dead = [f"{name} at {values[name]:.3g} V" for name, low in RUNNING.items() if values[name] < low]
    if dead:
        raise snalp_sim.SimulationError(f"the operating point is the bias's dead one ({', '.join(dead)})")
    return values


def ic_lines(solved):
    return "".join(f".ic v({name})={value:.9g}\n" for name, value in sorted(solved.items()) if name not in OWN)


def nodeset_lines(solved):
    return "".join(f".nodeset v({name})={value:.9g}\n" for name, value in sorted(solved.items()))


def solve(folder, name, case, hints=""):
    (folder / "start_case.sp").write_text(case)
    (folder / "start_hints.sp").write_text(hints or "* no hints\n")
    log = snalp_sim.run_deck(OP_DECK, folder, name, stepped_op=True)
    return parse_print_all(log), log


def start_lines(folder, vdd, code, vstart, mode, sigma, label):
    """The .ic lines of the solved bias block and pump, from folder's header.sp and cells.sp.

    A seed whose solve fails through all of ngspice's own stepping is solved again from the nominal
    solve's nodes as .nodeset hints, and fails loudly if that fails too."""
    case = case_text(vdd, code, vstart, mode, sigma)
    try:
        solved, log = solve(folder, "start_op", case)
    except snalp_sim.SimulationError as error:
        print(f"* {label}: no operating point ({error}), solved again from the nominal one's nodes")
        nominal, _ = solve(folder, "start_nominal", case_text(vdd, code, vstart, mode, 0.0))
        try:
            solved, log = solve(folder, "start_hinted", case, nodeset_lines(nominal))
        except snalp_sim.SimulationError as again:
            raise snalp_sim.SimulationError(f"{label}: no operating point for the start, "
                                            f"not even from the nominal one's nodes ({again})") from again
    late = [method for note, method in LATE_METHODS.items() if note in log.lower()]
    if late:
        print(f"* {label}: operating point by {' and '.join(late)}")
    return ic_lines(solved)
