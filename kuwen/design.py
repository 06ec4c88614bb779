"""The amplifier's design parameters: one source for the hand model, the sizing, the schematic
generator and the layout generator.

Circuit (three stages, push-pull output, single Miller capacitor Cm from node 1 to OUT):
  stage 1  M1/M2  pfet_01v8_lvt input pair (lvt: the pair sits below a 0.9 V input common mode),
           M3/M4  nfet_01v8 mirror load; node 1 at the drain of M2/M4, node D at the diode M3.
           A PMOS pair over an NMOS load keeps node 1 referenced to VSS, so supply ripple does not
           ride on node 1 and through Cm onto the output (PSRR+).
  stage 2  M5a/M5b nfet_01v8_lvt pair, M5a gate on node 1.  M5b's gate is the reference:
             smc   : a replica diode MR (same density as M3) -> a plain non-inverting gm2 stage;
             smffc : node D itself, which carries the input signal at gm1/(2 gm3): a feedforward
                     gmf1 = gm5 gm1/(4 gm3) into node 2, the LHP zero of SMFFC at no extra current.
           M7a/M7b pfet_01v8 diode loads; node 2 = M7b's diode.  The diode makes gp2 large
           (Av2 = gm2/gp2 small), as SMC wants (slides :144, gp2/Cp2 > Gmeff/CL).
  stage 3  ML pfet_01v8 mirrors M7b (gmL, driven by node 2), MF nfet_01v8 mirrors M3 (gmf2, driven
           by node 1): the push-pull pair of slides :164; quiescent current set by the two mirrors.
  bias     IBIAS (from a source at VDD) into the diode MB0; MB1 feeds the PMOS diode MB2 that
           biases the stage-1 tail M0; M8 (stage-2 tail) and MBR (smc replica) mirror MB0.
"""
from dataclasses import dataclass, field, replace

VDD = 1.8
VCM = 0.9
CL = 20e-12


@dataclass(frozen=True)
class Dev:
    model: str          # kit device name without the sky130_fd_pr__ prefix
    L: float            # um
    gm_id: float        # chosen inversion level, 1/V
    ratio: float = 1.0  # current as a multiple of the branch current it belongs to


@dataclass(frozen=True)
class AmpDesign:
    topology: str = "smffc"
    ibias: float = 0.5e-6          # A, reference current into the IBIAS pin
    i1: float = 1.2e-6             # A, stage-1 tail
    i2: float = 1.0e-6             # A, stage-2 tail
    iout: float = 4.0e-6           # A, quiescent output current
    cm: float = 5.0e-12            # F, Miller capacitor
    cl: float = CL                 # F, hold capacitor
    devs: dict = field(default_factory=lambda: {
        "M1": Dev("pfet_01v8_lvt", 4.0, 16.0),    # input pair, each half of i1
        "M3": Dev("nfet_01v8", 4.0, 12.0),        # stage-1 mirror load, each half of i1
        "M5": Dev("nfet_01v8_lvt", 1.0, 20.0),    # stage-2 pair, each half of i2
        "M7": Dev("pfet_01v8", 2.0, 10.0),        # stage-2 diode loads, each half of i2
        "ML": Dev("pfet_01v8", 2.0, 10.0),        # output pull-up: same L and density as M7
        "MF": Dev("nfet_01v8", 4.0, 12.0),        # output pull-down: same L and density as M3
        "M0": Dev("pfet_01v8", 2.0, 10.0),        # stage-1 tail
        "M8": Dev("nfet_01v8", 2.0, 16.0),        # stage-2 tail: low VDSsat, it sits 0.2 V up
        "MB0": Dev("nfet_01v8", 2.0, 16.0),       # reference diode (density of M8)
        "MB2": Dev("pfet_01v8", 2.0, 10.0),       # PMOS reference diode (density of M0)
    })

    def validate(self):
        if self.topology not in ("smc", "smffc"):
            raise ValueError(f"unknown topology {self.topology!r}; choose smc or smffc")
        for k in ("ibias", "i1", "i2", "iout", "cm", "cl"):
            if not getattr(self, k) > 0:
                raise ValueError(f"{k} must be positive, got {getattr(self, k)}")
        for name, d in self.devs.items():
            if d.L < 0.35:
                raise ValueError(f"{name}: L={d.L} um is below the project minimum 0.35 um")
            if d.gm_id <= 0:
                raise ValueError(f"{name}: gm/ID must be positive")
        return self

    def branch_currents(self):
        """Drain current of every device (A)."""
        i = {"M1": self.i1 / 2, "M3": self.i1 / 2, "M5": self.i2 / 2, "M7": self.i2 / 2,
             "ML": self.iout, "MF": self.iout, "M0": self.i1, "M8": self.i2,
             "MB0": self.ibias, "MB2": self.ibias}
        if self.topology == "smc":
            i["MR"] = self.i1 / 2
        return i

    def supply_current(self):
        """Everything drawn from VDD: reference, PMOS bias branch, both tails, output stage."""
        i = self.ibias + self.ibias + self.i1 + self.i2 + self.iout
        return i + (self.i1 / 2 if self.topology == "smc" else 0.0)

    def with_(self, **kw):
        return replace(self, **kw).validate()


DEFAULT = AmpDesign().validate()
