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
    gm_id: float        # chosen inversion level of the group's unit device, 1/V


# Devices are built from identical units so that every mirror ratio is a count of units: a unit's
# width follows from its group's current and gm/ID; narrow-width effects then cancel in the ratio.
# group -> (unit device, members {name: units})
GROUPS = ("nbias", "pbias", "load1", "load2", "pair", "stage2")


@dataclass(frozen=True)
class AmpDesign:
    topology: str = "smffc"
    ibias: float = 0.5e-6          # A, reference current into the IBIAS pin
    i1: float = 3.0e-6             # A, stage-1 tail
    i2: float = 1.0e-6             # A, stage-2 tail
    iout: float = 4.5e-6           # A, quiescent output current
    pair_units: int = 5            # fingers of each input device (layout: common centroid)
    cm: float = 13.0e-12           # F, Miller capacitor with pin CMFULL high (unity-gain use)
    cm_units: int = 9              # Cm as equal MiM squares (layout: 3 x 3 array)
    cm_stage_units: int = 1        # squares always on node 1; the other ones join through a
                                   # transmission gate when CMFULL is high. With CMFULL low the
                                   # amplifier runs inside kuwen_pga, whose loop has feedback factor
                                   # about 1/36 at every code: the loop crossover is beta gm1/Cm
    cm_stage: float = 0.98e-12     # F, that square (22 um): loop crossover near 100 kHz, PM 65 deg at
                                   # the top code; one 1.44 pF square crossed at 72 kHz, 1 % in 10 us
                                   # needs 73 kHz (blocks/kuwen_amp/hand/loop.py)
    cl: float = CL                 # F, hold capacitor
    devs: dict = field(default_factory=lambda: {
        "nbias": Dev("nfet_01v8", 2.0, 16.0),       # MB0 diode, MB1, M8 tail: low VDSsat for M8
        "pbias": Dev("pfet_01v8", 2.0, 10.0),       # MB2 diode, M0 tail
        "load1": Dev("nfet_01v8", 16.0, 14.0),      # M3/M4 mirror, MF pull-down: long, so the
                                                    # mirror's flicker noise (~1/L^2 at a given
                                                    # gm/ID) stays below the pair's; moderate
                                                    # inversion keeps MF's VDSsat near 0.15 V
        "load2": Dev("pfet_01v8", 2.0, 14.0),       # M7A/M7B diodes, ML pull-up (low VDSsat)
        "pair": Dev("pfet_01v8_lvt", 4.0, 16.0),    # M1/M2 input pair (one finger)
        "stage2": Dev("nfet_01v8_lvt", 1.0, 22.0),  # M5A/M5B: weak inversion, low VGS leaves room for M8
    })

    def unit_current(self, group):
        return {"nbias": self.ibias, "pbias": self.ibias, "load1": self.i1 / 2,
                "load2": self.i2 / 2, "pair": self.i1 / 2 / self.pair_units,
                "stage2": self.i2 / 2}[group]

    def members(self):
        """Every device as (group, units); the unit counts are the mirror ratios."""
        def ratio(a, b, what):
            r = a / b
            if abs(r - round(r)) > 1e-6 or round(r) < 1:
                raise ValueError(f"{what} = {r:.3f} must be a whole number of units")
            return int(round(r))
        m = {"MB0": ("nbias", 1), "MB1": ("nbias", 1),
             "M8": ("nbias", ratio(self.i2, self.ibias, "i2/ibias")),
             "MB2": ("pbias", 1), "M0": ("pbias", ratio(self.i1, self.ibias, "i1/ibias")),
             "M3": ("load1", 1), "M4": ("load1", 1),
             "MF": ("load1", ratio(self.iout, self.i1 / 2, "iout/(i1/2)")),
             "M7A": ("load2", 1), "M7B": ("load2", 1),
             "ML": ("load2", ratio(self.iout, self.i2 / 2, "iout/(i2/2)")),
             "M1": ("pair", self.pair_units), "M2": ("pair", self.pair_units),
             "M5A": ("stage2", 1), "M5B": ("stage2", 1)}
        if self.topology == "smc":
            m["MRP"] = ("pbias", 1)          # replica branch at ibias into MR (sized by density)
            m["MR"] = ("load1", 1)
        return m

    def validate(self):
        if self.topology not in ("smc", "smffc"):
            raise ValueError(f"unknown topology {self.topology!r}; choose smc or smffc")
        for k in ("ibias", "i1", "i2", "iout", "cm", "cl"):
            if not getattr(self, k) > 0:
                raise ValueError(f"{k} must be positive, got {getattr(self, k)}")
        if self.pair_units < 1:
            raise ValueError("pair_units must be at least 1")
        for name, d in self.devs.items():
            if d.L < 0.35:
                raise ValueError(f"{name}: L={d.L} um is below the project minimum 0.35 um")
            if d.gm_id <= 0:
                raise ValueError(f"{name}: gm/ID must be positive")
        self.members()
        return self

    def branch_currents(self):
        """Drain current of every device (A)."""
        i = {n: self.unit_current(g) * u for n, (g, u) in self.members().items()}
        if self.topology == "smc":
            i["MR"] = i["MRP"] = self.ibias
        return i

    def supply_current(self):
        """Everything drawn from VDD: reference, PMOS bias branch, both tails, output stage."""
        i = self.ibias + self.ibias + self.i1 + self.i2 + self.iout
        return i + (self.ibias if self.topology == "smc" else 0.0)

    def with_(self, **kw):
        return replace(self, **kw).validate()


DEFAULT = AmpDesign().validate()
