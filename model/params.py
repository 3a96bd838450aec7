import dataclasses
import math


class ModelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Params:
    # frequency plan
    f_ref_hz: float = 130e6
    fcw: float = 30.75

    # loop filter and latency
    alpha: float = 2**-4 + 2**-7
    rho: float = 2**-11 + 2**-13
    latency_cycles: int = 2
    loop_gain: float = 1.0
    tracking: bool = True

    # dco fine bank
    kdco_hz: float = 190e3
    fine_codes: int = 64
    fine_center: float = 32.0
    fine_preset: int = 32

    # tdc
    fine_step_s: float = 6e-12
    coarse_delay_s: float = 22e-12
    coarse_taps: int = 13
    vernier_stages: int = 8
    residue_offset: float = 0.0
    kres_resolution: float = 1 / 16
    kres_error: float = 0.0
    quantise: bool = True
    quantise_tdc: bool = True
    quantise_code: bool = True

    # the tdc bench's measured curve, dither step and duty (tdc.Transfer); without it the TDC is
    # the ideal two-step converter above
    transfer: object = None

    # dither of REF ahead of the chain, binary weighted, learnt to its resolution
    dither: bool = False
    dither_resolution: float = 1 / 16
    seed: int = 1

    # code update: fine bus settling and the phase advance of one unit switched on or off
    bus_tau_s: float = 0.0
    kick_up_ui: float = 0.0
    kick_down_ui: float = 0.0

    # noise sources of the budget
    dco_noise_dbc: float = -115.0
    dco_noise_offset_hz: float = 1e6
    reference_floor_dbc: float = -150.0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "transfer":
                if value is not None and type(value).__name__ != "Transfer":
                    raise ModelError(f"transfer must be a measured tdc.Transfer, not {value!r}")
            elif field.type is bool:
                if not isinstance(value, bool):
                    raise ModelError(f"{field.name} must be true or false, not {value!r}")
            elif field.type is int:
                if isinstance(value, bool) or not isinstance(value, int):
                    raise ModelError(f"{field.name} must be an integer, not {value!r}")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise ModelError(f"{field.name} must be a finite number, not {value!r}")

        positive = ("f_ref_hz", "fcw", "alpha", "loop_gain", "kdco_hz", "fine_codes",
                    "fine_step_s", "coarse_delay_s", "coarse_taps", "vernier_stages",
                    "kres_resolution", "dco_noise_offset_hz")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)!r}")
        if self.rho < 0 or self.latency_cycles < 0 or self.bus_tau_s < 0:
            raise ModelError("rho, latency_cycles and bus_tau_s must not be negative")
        if self.dither_resolution <= 0:
            raise ModelError("the dither's delays must be learnt to a positive resolution")
        if self.dither and self.transfer is None:
            raise ModelError("the dither needs the tdc bench's measured step")
        if self.transfer is not None and not math.isclose(self.transfer.fine_step_s,
                                                          self.fine_step_s, rel_tol=1e-9):
            raise ModelError("the fine step must be the transfer table's own")
        if not 0 < self.fcw < 32:
            raise ModelError(f"fcw {self.fcw} is outside the 5-bit integer range")
        if not 0 <= self.fine_center <= self.fine_codes:
            raise ModelError(f"fine_center {self.fine_center} lies outside the fine bank")
        if not 0 <= self.fine_preset <= self.fine_codes:
            raise ModelError(f"fine_preset {self.fine_preset} lies outside the fine bank")
        if self.fine_step_s >= self.coarse_delay_s:
            raise ModelError("the fine step must be shorter than the coarse delay")
        if not 0 <= self.residue_offset < self.vernier_stages:
            raise ModelError(f"residue_offset {self.residue_offset} lies outside the Vernier array")
        # the last arbiter stays set past its own delay, so residues up to one step beyond
        # the stages still read right
        span = self.vernier_stages + 1 - self.residue_offset
        if self.transfer is None and span * self.fine_step_s < self.coarse_delay_s:
            raise ModelError(f"{self.vernier_stages} Vernier stages of "
                             f"{self.fine_step_s * 1e12:.3g} ps with an offset of "
                             f"{self.residue_offset:g} steps do not span a coarse delay "
                             f"of {self.coarse_delay_s * 1e12:.3g} ps")

    def replace(self, **changes):
        unknown = set(changes) - {f.name for f in dataclasses.fields(self)}
        if unknown:
            raise ModelError(f"unknown parameters {sorted(unknown)}")
        return dataclasses.replace(self, **changes)

    @property
    def f_dco_hz(self):
        return self.fcw * self.f_ref_hz

    @property
    def period_s(self):
        return 1 / self.f_dco_hz

    @property
    def k_true(self):
        return self.coarse_delay_s / self.fine_step_s

    @property
    def dither_delays(self):
        """True delay of each dither bit, in fine steps, as the tdc bench measured it."""
        if self.transfer is None:
            raise ModelError("the dither's delays come from the tdc bench's transfer table")
        return tuple(self.transfer.dither_steps * 2**bit for bit in range(3))

    @property
    def dither_learnt(self):
        """Each bit's delay as the logic learns it."""
        return tuple(round(delay / self.dither_resolution) * self.dither_resolution
                     for delay in self.dither_delays)

    @property
    def bus_pole(self):
        """Share of a code step still unsettled one reference cycle later."""
        if self.bus_tau_s == 0:
            return 0.0
        return math.exp(-1 / (self.f_ref_hz * self.bus_tau_s))

    @property
    def bus_lag(self):
        """Share of a code step's first-cycle phase lost to the bus, beta = tau (1 - a) / T."""
        return self.bus_tau_s * self.f_ref_hz * (1 - self.bus_pole)

    @property
    def k_res(self):
        """K_res as the logic holds it, to its resolution."""
        steps = round((self.k_true + self.kres_error) / self.kres_resolution)
        return steps * self.kres_resolution
