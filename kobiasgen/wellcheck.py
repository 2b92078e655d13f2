import gdstk


class WellCheckError(Exception):
    pass


def _layer(cell, R, name):
    layer, datatype = R.layer(name)
    return [polygon for polygon in cell.polygons if polygon.layer == layer and polygon.datatype == datatype]


def pnp_risks(cell, R):
    """P+ diffusion in NWell that does not lie inside the opening of NWell over nBuLay.

    Returns (pieces at risk, number of P+ diffusions looked at). A cell with no nBuLay is
    refused, because the check is meant for isolated cells.
    """
    nwell, nbulay = _layer(cell, R, "NWell"), _layer(cell, R, "nBuLay")
    activ, psd = _layer(cell, R, "Activ"), _layer(cell, R, "pSD")
    if not nbulay:
        raise WellCheckError(f"{cell.name}: no nBuLay, so this is not an isolated cell")
    if not nwell:
        raise WellCheckError(f"{cell.name}: no NWell")
    pdiff = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "and")
    if not pdiff:
        return [], 0
    deep = gdstk.boolean(nwell, nbulay, "and")
    shrink = R("magic_pnp_shrink")
    opening = gdstk.offset(gdstk.offset(deep, -shrink, join="miter"), shrink, join="miter")
    risky = gdstk.boolean(pdiff, opening, "not")
    return risky, len(pdiff)


def check_file(path, R):
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise WellCheckError(f"{path}: cannot read GDS ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise WellCheckError(f"{path}: expected one top cell, found {len(tops)}")
    return pnp_risks(tops[0], R)
