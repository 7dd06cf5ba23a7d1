// ==================================================================================================
// kit.rs
// IHP SG13G2 layers and rule values
// ==================================================================================================

// Rule names and sections are those of the kit's "SG13G2 Layout Rules".

pub const KIT_NAME: &str = "ihp-sg13g2";

// --------------------------------------------------------------------------------------------------
// Grids and device limits
// --------------------------------------------------------------------------------------------------

pub const DBU_UM:             f64 = 0.001;  // database unit of every GDS read or written
pub const DRAW_GRID_UM:       f64 = 0.005;  // Section 3
pub const FINGER_GRID_UM:     f64 = 0.01;   // the SG13_dev PCell draws no contacts off this grid

pub const LV_MIN_L_UM:        f64 = 0.13;   // Section 5.8, Gat.a
pub const LEAF_MAX_L_UM:      f64 = 2.0;
// The leaf lays its source and drain Metal2 bars across the active area, so both must fit on a finger.
pub const LEAF_MIN_FINGER_UM: f64 = 2.0;
pub const LEAF_MAX_FINGER_UM: f64 = 10.0;
pub const MAX_FINGERS:        u32 = 32;

// MOS leaf width: contact enclosure each side, a contact, ng finger pitches (contact, Cnt.f, gate,
// Cnt.f), and the well margin each side (NW.c, NW.d), as the leaf generator draws it.
pub const ACTIV_ENCL_CONT_UM: f64 = 0.07;   // Cnt.c
pub const CONT_UM:            f64 = 0.16;   // Cnt.a
pub const CONT_GATE_SPACE_UM: f64 = 0.11;   // Cnt.f
pub const MOS_ACTIV_EDGE_UM:  f64 = 0.31;   // NW.c, NW.d

pub const CMIM_F_PER_UM2:     f64 = 1.5e-15; // cap_cmim area capacitance, typical
pub const CMIM_F_PER_UM:      f64 = 40e-18;  // cap_cmim perimeter capacitance, every corner
pub const CMIM_WCS_FACTOR:    f64 = 1.1;     // cap_cmim area capacitance at the kit's wcs corner
pub const CMIM_BCS_FACTOR:    f64 = 0.9;     // and at its bcs corner

pub const LV_VDD_MIN_V:       f64 = 1.08;
pub const LV_VDD_MAX_V:       f64 = 1.32;

// --------------------------------------------------------------------------------------------------
// Layers
// --------------------------------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Layer {
    pub name: &'static str,
    pub layer: i16,
    pub datatype: i16,
}

// GDS numbers from Section 2, names as in the kit's LEF
pub const ACTIV:       Layer = Layer { name: "Activ",       layer: 1,   datatype: 0 };
pub const CONT:        Layer = Layer { name: "Cont",        layer: 6,   datatype: 0 };
pub const PSD:         Layer = Layer { name: "pSD",         layer: 14,  datatype: 0 };
pub const VIA1:        Layer = Layer { name: "Via1",        layer: 19,  datatype: 0 };
pub const METAL1:      Layer = Layer { name: "Metal1",      layer: 8,   datatype: 0 };
pub const METAL2:      Layer = Layer { name: "Metal2",      layer: 10,  datatype: 0 };
pub const VIA2:        Layer = Layer { name: "Via2",        layer: 29,  datatype: 0 };
pub const METAL3:      Layer = Layer { name: "Metal3",      layer: 30,  datatype: 0 };
pub const METAL3_PIN:  Layer = Layer { name: "Metal3.pin",  layer: 30,  datatype: 2 };
pub const METAL3_TEXT: Layer = Layer { name: "Metal3.text", layer: 30,  datatype: 25 };
pub const VIA3:        Layer = Layer { name: "Via3",        layer: 49,  datatype: 0 };
pub const METAL4:      Layer = Layer { name: "Metal4",      layer: 50,  datatype: 0 };
pub const METAL4_PIN:  Layer = Layer { name: "Metal4.pin",  layer: 50,  datatype: 2 };
pub const METAL4_TEXT: Layer = Layer { name: "Metal4.text", layer: 50,  datatype: 25 };
pub const VIA4:        Layer = Layer { name: "Via4",        layer: 66,  datatype: 0 };
pub const METAL5:      Layer = Layer { name: "Metal5",      layer: 67,  datatype: 0 };
pub const METAL5_PIN:  Layer = Layer { name: "Metal5.pin",  layer: 67,  datatype: 2 };
pub const METAL5_TEXT: Layer = Layer { name: "Metal5.text", layer: 67,  datatype: 25 };
pub const TOPVIA1:     Layer = Layer { name: "TopVia1",     layer: 125, datatype: 0 };
pub const TOPMETAL1:   Layer = Layer { name: "TopMetal1",   layer: 126, datatype: 0 };
pub const TOPMETAL1_PIN:  Layer = Layer { name: "TopMetal1.pin",  layer: 126, datatype: 2 };
pub const TOPMETAL1_TEXT: Layer = Layer { name: "TopMetal1.text", layer: 126, datatype: 25 };

/// Leaf metals above the straps, each under an OBS of the outline where a leaf draws it
pub const LEAF_UPPER_METALS: [Layer; 3] = [METAL4, METAL5, TOPMETAL1];

// --------------------------------------------------------------------------------------------------
// Straps and vias
// --------------------------------------------------------------------------------------------------

pub const STRAP_W_UM:         f64 = 0.30;   // Section 5.17, Mn.a 0.20 um
pub const TRACK_PITCH_UM:     f64 = 0.60;   // strap gap 0.30 um, Mn.b 0.21 um
pub const TRACK0_UM:          f64 = 0.30;   // left edge of track 0 from the leaf's left side
pub const VIA2_UM:            f64 = 0.19;   // Section 5.20, Vn.a
pub const VIA2_END_ENCL_UM:   f64 = 0.05;   // Section 5.20, Vn.c1, on two opposite sides
pub const VIA2_ENCL_UM:       f64 = 0.005;  // Section 5.20, Vn.c, on all sides
pub const VIA3_UM:            f64 = 0.19;   // Section 5.20, V3.a
pub const VIA3_END_ENCL_UM:   f64 = 0.05;   // Section 5.20, V3.c1; Section 5.17, M4.c1
pub const VIA3_ENCL_UM:       f64 = 0.005;  // Section 5.20, V3.c; Section 5.17, M4.c
pub const VIA4_UM:            f64 = 0.19;   // Section 5.20, Vn.a
pub const VIA1_UM:            f64 = 0.19;   // V1.a
pub const VIA_ARRAY_SPACE_UM: f64 = 0.29;   // Vn.b1, in arrays of more than 3 by 3
pub const TOPVIA1_UM:         f64 = 0.42;   // TV1.a
pub const TOPVIA1_SPACE_UM:   f64 = 0.42;   // TV1.b
pub const TOPVIA1_ENCL_UM:    f64 = 0.10;   // TV1.c, by Metal5
pub const TOPMETAL1_ENCL_UM:  f64 = 0.42;   // TV1.d
pub const CONT_SPACE_UM:      f64 = 0.18;   // Cnt.b

// --------------------------------------------------------------------------------------------------
// Wiring resistance (the kit's Magic extraction rules, typical corner)
// --------------------------------------------------------------------------------------------------

pub const METAL_SHEET_OHM:     f64 = 0.088;  // Metal2 to Metal5, per square
pub const TOPMETAL1_SHEET_OHM: f64 = 0.018;  // per square
pub const VIA_OHM:             f64 = 9.0;    // Via1 to Via4, each
pub const TOPVIA1_OHM:         f64 = 2.2;    // each

/// Via from a Metal3 strap down or up to a leaf's port bar
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PortVia {
    pub bar: Layer,
    pub via: Layer,
    pub size_um: f64,
    pub end_encl_um: f64,
    pub encl_um: f64,
}

pub const PORT_VIAS: [PortVia; 2] = [
    PortVia { bar: METAL2, via: VIA2, size_um: VIA2_UM, end_encl_um: VIA2_END_ENCL_UM, encl_um: VIA2_ENCL_UM },
    PortVia { bar: METAL4, via: VIA3, size_um: VIA3_UM, end_encl_um: VIA3_END_ENCL_UM, encl_um: VIA3_ENCL_UM },
];

/// Via to a port bar on the GDS layer and datatype given
pub fn port_via(gds: [i16; 2]) -> Option<&'static PortVia> {
    PORT_VIAS.iter().find(|port_via| [port_via.bar.layer, port_via.bar.datatype] == gds)
}

/// Least width of a MOS leaf with NG fingers of length L
pub fn mos_leaf_width_um(ng: u32, l_um: f64) -> f64 {
    let finger_pitch = CONT_UM + 2.0 * CONT_GATE_SPACE_UM + l_um;
    2.0 * ACTIV_ENCL_CONT_UM + CONT_UM + ng as f64 * finger_pitch + 2.0 * MOS_ACTIV_EDGE_UM
}

/// Least width of a leaf that carries TRACKS Metal3 tracks
pub fn track_width_um(tracks: u32) -> f64 {
    TRACK0_UM + TRACK_PITCH_UM * tracks as f64
}

/// Up to the next multiple of the track pitch
pub fn to_pitch(width_um: f64) -> f64 {
    (width_um / TRACK_PITCH_UM - 1e-9).ceil() * TRACK_PITCH_UM
}

pub fn on_grid(value_um: f64, grid_um: f64) -> bool {
    let steps = value_um / grid_um;
    (steps - steps.round()).abs() < 1e-6
}

/// um to database units
pub fn dbu(value_um: f64) -> i32 {
    (value_um / DBU_UM).round() as i32
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn strap_and_via_fit_the_track() {
        assert!(STRAP_W_UM - VIA2_UM >= 2.0 * VIA2_ENCL_UM);
        assert!(TRACK_PITCH_UM - STRAP_W_UM >= 0.21);
        assert!(on_grid(0.13, DRAW_GRID_UM));
        assert!(!on_grid(2.005, FINGER_GRID_UM));
        assert_eq!(dbu(0.6), 600);
    }

    #[test]
    fn ports_on_metal2_and_metal4_get_their_vias_and_others_none() {
        assert_eq!(port_via([10, 0]).unwrap().via, VIA2);
        assert_eq!(port_via([50, 0]).unwrap().via, VIA3);
        assert!(port_via([30, 0]).is_none());
        assert!(port_via([50, 2]).is_none());
        for port_via in PORT_VIAS {
            assert!(STRAP_W_UM - port_via.size_um >= 2.0 * port_via.encl_um);
        }
    }

    #[test]
    fn leaf_widths_by_hand() {
        // 16 fingers at 0.13 um need 9.08 um; 4 fingers at 1 um need 6.44 um, over the 5.1 um of 8 tracks
        assert!((mos_leaf_width_um(16, 0.13) - 9.08).abs() < 1e-9);
        assert!((mos_leaf_width_um(4, 1.0) - 6.44).abs() < 1e-9);
        assert!((to_pitch(9.08) - 9.6).abs() < 1e-9);
        assert!((to_pitch(7.2) - 7.2).abs() < 1e-9);
        assert!((to_pitch(track_width_um(8)) - 5.4).abs() < 1e-9);
    }
}
