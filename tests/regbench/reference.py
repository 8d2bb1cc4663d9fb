# ----------------------------------------------------------------------------
# reference.py  Python reference of the test-control register
# ----------------------------------------------------------------------------

MODE_NAMES = {
    0b00: "normal",
    0b01: "injection-off",
    0b10: "detector-monitor",
    0b11: "bias-monitor",
}


class TcrReference:
    """Two-bit shift register, mode register and decode of tcr."""

    def __init__(self):
        self.shift = None
        self.mode = None

    def reset(self):
        self.shift = 0b00
        self.mode = 0b00

    def clock(self, sdi):
        if self.shift is None:
            return
        self.shift = ((self.shift << 1) | (sdi & 1)) & 0b11

    def load(self):
        self.mode = self.shift

    @property
    def sdo(self):
        return None if self.shift is None else (self.shift >> 1) & 1

    @property
    def outputs(self):
        """inj_off, mon_det and mon_bias of the loaded mode."""
        if self.mode is None:
            return None
        inj_off = self.mode in (0b01, 0b10)
        mon_det = self.mode == 0b10
        mon_bias = self.mode == 0b11
        return {"inj_off": int(inj_off), "mon_det": int(mon_det), "mon_bias": int(mon_bias)}

    @property
    def injection_on(self):
        return not self.outputs["inj_off"]
