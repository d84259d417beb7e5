#-------------------------------------------------------------------------------
# tdcword.py  Converter word decode shared by the benches
#-------------------------------------------------------------------------------
"""The ring-state equation of rtl/conrill_tdc_decode.sv, for benches that read the converter's words."""


def ring_state(p):
    """State 0..9 of the 5-stage ring from its state bits p[0..4], as the RTL reads them (n = not p)."""
    n = [1 - b for b in p]
    if n[0] == n[4]:
        j = 0
    elif n[1] == n[0]:
        j = 1
    elif n[2] == n[1]:
        j = 2
    elif n[3] == n[2]:
        j = 3
    else:
        j = 4
    return (4 if j == 0 else j - 1) + (5 if n[0] else 0)
