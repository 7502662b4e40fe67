# Kit rule values
#
# Every value is in micrometres, or square micrometres for an area, and is
# taken from SG13G2 Layout Rules (Rev. 0.4), the section given beside it.
# The Rhigh and Rppd rules are cited by their tables, whose section number the kit's
# rule decks do not give.

namespace eval wilo::rules {
    variable value
    variable source

    # value rule section
    foreach {name number rule section} {
        activ_width        0.15  Act.a  5.5
        activ_space        0.21  Act.b  5.5
        nwell_width        0.62  NW.a   5.1
        nwell_enclose_p    0.31  NW.c   5.1
        nwell_space_n      0.31  NW.d   5.1
        nwell_enclose_tie  0.24  NW.e   5.1
        nwell_space_tie    0.24  NW.f   5.1
        gate_length_lv     0.13  Gat.a1 5.8
        poly_space         0.18  Gat.b  5.8
        poly_endcap        0.18  Gat.c  5.8
        poly_space_activ   0.07  Gat.d  5.8
        psd_space_ngate    0.30  pSD.j  5.10
        psd_enclose_pgate  0.30  pSD.i  5.10
        cont_width         0.16  Cnt.a  5.14
        cont_space         0.18  Cnt.b  5.14
        activ_enclose_cont 0.07  Cnt.c  5.14
        metal1_width       0.16  M1.a   5.16
        metal1_space       0.18  M1.b   5.16
        metal1_space_wide  0.22  M1.e   5.16
        via1_width         0.19  V1.a   5.19
        via1_space         0.22  V1.b   5.19
        metal1_endcap_via1 0.05  V1.c1  5.19
        metal_width        0.20  Mn.a   5.17
        metal_space        0.21  Mn.b   5.17
        metal_space_wide   0.24  Mn.e   5.17
        metal_endcap_via   0.05  Mn.c1  5.17
        via_width          0.19  Vn.a   5.20
        via_space          0.22  Vn.b   5.20
        via_space_array    0.29  Vn.b1  5.20
        nbulay_width       1.00  NBL.a  5.3
        mim_width          1.14  MIM.a  6.11
        mim_space          0.60  MIM.b  6.11
        mim_area           1.30  MIM.f  6.11
        rhigh_width        0.50  Rhi.a  Rhigh
        rppd_width         0.50  Rppd.a Rppd
    } {
        set value($name) $number
        if {[string is double -strict $section]} {
            set source($name) "$rule, SG13G2 Layout Rules section $section"
        } else {
            set source($name) "$rule, SG13G2 Layout Rules, $section rules"
        }
    }
}

proc wilo::rules::get {name} {
    variable value
    if {![info exists value($name)]} {
        error "no kit rule named $name"
    }
    return $value($name)
}

proc wilo::rules::cite {name} {
    variable source
    return $source($name)
}
