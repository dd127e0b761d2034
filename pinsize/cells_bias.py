from .topology import Cell, Instance, chain


def pga_bias(sizing):
    """Reference, bias lines, common-mode references and CMFB amplifier of the PGA."""
    # REFERENCE CORE
    instances = [
        Instance("MP1", "MPR", ("vbp", "vbp", "vdd", "vdd")),
        Instance("MP2", "MPR", ("vbn", "vbp", "vdd", "vdd")),
        Instance("MN1", "MNR", ("vbn", "vbn", "vss", "vss")),
        Instance("MN2", "MNK", ("vbp", "vbn", "rsrc", "vss")),
    ]
    instances += chain("RR", "RU", "rsrc", "vss", sizing.count("pga_bias", "ref_units", "count"), "rr",
                       vector=True)

    # START-UP
    instances += [
        Instance("MS1", "MSK", ("vbp", "su", "vbn", "vss"), switch=True),
        Instance("MS2", "MSP", ("su", "vbn", "vdd", "vdd"), switch=True),
        Instance("MS3", "MSN", ("su", "vbn", "vss", "vss"), switch=True),
    ]

    # 10 UA OUTPUT AND THE OTA TAIL LINE
    # MP8 copies the OTA input device, so MP3 sits at the drain voltage of the tail MP4
    instances += [
        Instance("MN3", "MNO", ("vbp_ota", "vbn", "vss", "vss")),
        Instance("MP8", "MPQ", ("vbp_ota", "vq", "trep", "trep"), saturated=False, lookup=False),
        Instance("MP3", "MPO", ("trep", "vbp_ota", "vdd", "vdd")),
    ]

    # VBI REPLICA
    instances += [
        Instance("MP5A", "MPV", ("vr", "vbp", "vdd", "vdd"), saturated=False),
        Instance("MP5B", "MPV", ("vbi", "vbp", "vr", "vdd")),
        Instance("MN4", "MNV", ("vbi", "vbi", "vbis", "vss")),
    ]
    instances += chain("RV", "RV", "vbis", "vss", sizing.count("pga_bias", "vbi_units", "count"), "rv",
                       vector=True)

    # CMFB OTA
    instances += [
        Instance("MP4", "MPT", ("tail", "vbp_ota", "vdd", "vdd")),
        Instance("MP6", "MPI", ("da", "ctdiv", "tail", "tail")),
        Instance("MP7", "MPI", ("db", "vq", "tail", "tail")),
        Instance("MN5", "MNF", ("db", "vfb", "vss", "vss")),
        Instance("MN6", "MND", ("da", "oa", "vss", "vss")),
        Instance("MN7", "MNM", ("db", "oa", "vss", "vss")),
    ]

    # LEVEL SHIFT OF THE OTA LOADS
    # A fixed current through each string holds the drains of the loads below their gates, so the pair stays saturated
    shift_units = sizing.count("pga_bias", "shift_units", "count")
    instances += [
        Instance("MP9", "MPL", ("oa", "vbp_ota", "vdd", "vdd")),
        Instance("MP10", "MPL", ("vfb", "vbp_ota", "vdd", "vdd")),
    ]
    instances += chain("RA", "RV", "oa", "da", shift_units, "ra", vector=True)
    instances += chain("RB", "RV", "vfb", "db", shift_units, "rb", vector=True)

    # COMMON-MODE STRINGS AND SENSE DIVIDER
    instances += [
        Instance("RC1", "RC", ("vdd", "c1", "vss")),
        Instance("RC2", "RC", ("c1", "vcm_ref", "vss")),
        Instance("RC3", "RC", ("vcm_ref", "c3", "vss")),
        Instance("RC4", "RC", ("c3", "vss", "vss")),
        Instance("RQ1", "RQ", ("vdd", "q1", "vss")),
        Instance("RQ2", "RQ", ("q1", "q2", "vss")),
        Instance("RQ3", "RQ", ("q2", "vq", "vss")),
        Instance("RQ4", "RQ", ("vq", "vss", "vss")),
    ]
    divider_units = sizing.count("pga_bias", "divider_units", "count")
    instances += chain("RD1", "RQ", "ct", "ctdiv", divider_units, "rd1", vector=True)
    instances += chain("RD2", "RQ", "ctdiv", "vss", divider_units, "rd2", vector=True)
    instances += [
        Instance("CD1", "CDT", ("ct", "ctdiv")),
        Instance("CD2", "CDB", ("ctdiv", "vss")),
    ]

    ports = ("vbp", "vbi", "vfb", "ct", "vcm_ref", "vdd", "vss")
    return Cell("pga_bias", ports, tuple(instances))
