"""The abutment check must see a violation: N+ Activ near the side edges raised to 1.50 um and
EXTBlock moved to 0.40 um from the side edges and 0.30 um from the VSS edges."""
import abutment as check


def loose():
    nwell, nactiv, extblock = original()
    width = check.WIDTH
    nactiv = (nactiv + check.box(0, 0.40, width, 1.50)).merged()
    extblock = check.box(0.40, 0.30, width - 0.40, 2 * check.ROW - 0.30)
    return nwell, nactiv, extblock


original = check.two_row_cell
check.two_row_cell = loose
check.OUT = check.OUT.parent / "abutment_selftest"
check.main()
