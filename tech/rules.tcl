namespace eval ::sitesync {
    variable rules [dict create \
        site_name                  unitsync \
        row_height                 4.08 \
        site_width                 0.46 \
        manufacturing_grid         0.005 \
        \
        rail_width                 0.48 \
        rail_li_width              0.17 \
        track_pitch                0.34 \
        track_offset               0.17 \
        pin_x_offset               0.23 \
        pin_width                  0.17 \
        pin_height                 0.17 \
        \
        nwell_bottom               1.90 \
        nwell_overhang             0.19 \
        implant_edge               1.90 \
        nwell_tap_enclosure        0.18 \
        implant_diff_enclosure     0.13 \
        hvtp_bottom                1.90 \
        hvtp_overhang              0.19 \
        hvtp_width                 0.38 \
        lvtn_spacing               0.38 \
        implant_end_margin         0.19 \
        tap_implant_edge           1.52 \
        tap_distance_max           15.0 \
        \
        island_side_margin         0.38 \
        island_end_margin          0.19 \
        lvtn_fet_spacing           0.36 \
        lvtn_fet_spacing_sd        0.415 \
        lvtn_hvtp_spacing          0.74 \
        hvtp_pfet_spacing          0.36 \
        threshold_enclosure        0.18 \
        \
        gate_length                0.15 \
        nfet_min_width             0.42 \
        special_nfet_min_width     0.36 \
        pfet_min_width             0.42 \
        loop_min_width             0.42 \
        loop_nfet_width            0.84 \
        loop_pfet_width            1.00 \
        last_nfet_width            0.84 \
        last_pfet_width            1.00 \
        slave_input_nfet_width     0.50 \
        slave_input_pfet_width     0.60 \
        input_nfet_width           0.42 \
        input_pfet_width           0.64 \
        write_nfet_width           0.64 \
        write_pfet_width           1.00 \
        output_nfet_width          0.65 \
        data_nfet_width            0.70 \
        data_ratio                 1.9 \
        clock_ratio                3.7 \
        clkn_nfet_width            0.64 \
        clkn_pfet_width            3.11 \
        clkq_nfet_width            0.84 \
        clkq_pfet_width            3.11 \
        clkp_nfet_width            0.84 \
        clkp_pfet_width            4.665 \
        \
        ndiff_bottom               0.40 \
        ndiff_top_max              1.56 \
        pdiff_bottom               2.10 \
        pdiff_top_max              3.68 \
        \
        contact_size               0.17 \
        contact_spacing            0.17 \
        contact_gate_spacing       0.055 \
        diff_contact_enclosure     0.04 \
        diff_contact_end_enclosure 0.06 \
        tap_contact_end_enclosure  0.12 \
        li_contact_enclosure       0.08 \
        poly_contact_enclosure     0.05 \
        poly_contact_end_enclosure 0.08 \
        npc_contact_enclosure      0.10 \
        npc_spacing                0.27 \
        poly_endcap                0.13 \
        poly_spacing               0.21 \
        poly_diff_spacing          0.075 \
        li_pitch                   0.34 \
        metal_width                0.14 \
        mcon_metal_enclosure       0.03 \
        mcon_metal_end_enclosure   0.06 \
        diff_spacing               0.27 \
        diff_edge_margin           0.135 \
        \
        clkn_lower_track           0.51 \
        clkp_lower_track           0.85 \
        reset_track                1.19 \
        storage_track              1.53 \
        upper_pad_track            2.21 \
        clkn_upper_track           2.89 \
        clkp_upper_track           3.57 \
    ]
}

proc rule {name} {
    variable ::sitesync::rules
    if {![dict exists $::sitesync::rules $name]} {
        set cell [expr {[info exists ::sitesync::cell] ? $::sitesync::cell : "(no cell)"}]
        error "$cell: unknown rule name '$name'"
    }
    return [dict get $::sitesync::rules $name]
}
