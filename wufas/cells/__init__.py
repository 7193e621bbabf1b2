"""Cell generators, one module per cell."""

from . import end, fa13, fa26, fa28, ha, inv, mcap, tap


class _Inverter:
    def __init__(self, drive):
        self.NAME = inv.NAMES[drive]
        self.drive = drive

    def build(self):
        return inv.build(self.drive)


GENERATORS = {module.NAME: module for module in (end, fa13, fa26, fa28, ha, mcap, tap, _Inverter(1), _Inverter(2))}

# LEF class and site of each row cell, and symmetry where it is not X Y
LEF_CLASS = {
    fa13.NAME: ("CORE", "unithd", "Y"),
    fa26.NAME: ("CORE", "unithd"),
    fa28.NAME: ("CORE", "unithd"),
    ha.NAME: ("CORE", "unithd"),
    tap.NAME: ("CORE WELLTAP", "unithd"),
    end.NAME: ("ENDCAP PRE", "unithd"),
    inv.NAMES[1]: ("CORE", "unithd"),
    inv.NAMES[2]: ("CORE", "unithd"),
    mcap.NAME: ("BLOCK", None),
}
