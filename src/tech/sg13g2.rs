//! SG13G2 layers and rule values
//!
//! Every value is named as in the SG13G2 layout rules document and is compared with the
//! kit's KLayout DRC deck by a test, so a value typed wrongly here fails the build.

use crate::units::Nm;

/// Drawn layers, with their GDS numbers.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    /// Never drawn by a primitive: the kit's LVS deck drops any gate under it.
    NSD,
    Metal1,
    PSD,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    TopVia1,
    TopMetal1,
    NWell,
    ThickGateOx,
}

impl Layer {
    pub const ALL: [Layer; 18] = [
        Layer::Activ,
        Layer::GatPoly,
        Layer::Cont,
        Layer::NSD,
        Layer::Metal1,
        Layer::PSD,
        Layer::Via1,
        Layer::Metal2,
        Layer::Via2,
        Layer::Metal3,
        Layer::Via3,
        Layer::Metal4,
        Layer::Via4,
        Layer::Metal5,
        Layer::TopVia1,
        Layer::TopMetal1,
        Layer::NWell,
        Layer::ThickGateOx,
    ];

    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Activ => (1, 0),
            Layer::GatPoly => (5, 0),
            Layer::Cont => (6, 0),
            Layer::NSD => (7, 0),
            Layer::Metal1 => (8, 0),
            Layer::PSD => (14, 0),
            Layer::Via1 => (19, 0),
            Layer::Metal2 => (10, 0),
            Layer::Via2 => (29, 0),
            Layer::Metal3 => (30, 0),
            Layer::Via3 => (49, 0),
            Layer::Metal4 => (50, 0),
            Layer::Via4 => (66, 0),
            Layer::Metal5 => (67, 0),
            Layer::TopVia1 => (125, 0),
            Layer::TopMetal1 => (126, 0),
            Layer::NWell => (31, 0),
            Layer::ThickGateOx => (44, 0),
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL.into_iter().find(|l| l.gds() == (layer, datatype))
    }

    pub fn is_metal(self) -> bool {
        matches!(self, Layer::Metal1 | Layer::Metal2 | Layer::Metal3 | Layer::Metal4 | Layer::Metal5 | Layer::TopMetal1)
    }

    /// Pin and label purposes of a metal, as the kit's LVS deck reads them.
    pub fn pin_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Metal1 => Some((8, 2)),
            Layer::Metal2 => Some((10, 2)),
            Layer::Metal3 => Some((30, 2)),
            Layer::Metal4 => Some((50, 2)),
            Layer::Metal5 => Some((67, 2)),
            Layer::TopMetal1 => Some((126, 2)),
            _ => None,
        }
    }

    pub fn text_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Metal1 => Some((8, 25)),
            Layer::Metal2 => Some((10, 25)),
            Layer::Metal3 => Some((30, 25)),
            Layer::Metal4 => Some((50, 25)),
            Layer::Metal5 => Some((67, 25)),
            Layer::TopMetal1 => Some((126, 25)),
            _ => None,
        }
    }

    pub fn lef_name(self) -> &'static str {
        match self {
            Layer::Metal1 => "Metal1",
            Layer::Metal2 => "Metal2",
            Layer::Via1 => "Via1",
            Layer::Via2 => "Via2",
            Layer::Metal3 => "Metal3",
            Layer::Via3 => "Via3",
            Layer::Metal4 => "Metal4",
            Layer::Via4 => "Via4",
            Layer::Metal5 => "Metal5",
            Layer::TopVia1 => "TopVia1",
            Layer::TopMetal1 => "TopMetal1",
            Layer::Activ => "Activ",
            Layer::GatPoly => "GatPoly",
            Layer::Cont => "Cont",
            Layer::NSD => "nSD",
            Layer::PSD => "pSD",
            Layer::NWell => "NWell",
            Layer::ThickGateOx => "ThickGateOx",
        }
    }
}

/// Rule values in nanometres (areas in square nanometres).
pub mod rules {
    use super::Nm;

    pub const GRID: Nm = 5;

    pub const NW_A: Nm = 620;
    pub const NW_C1: Nm = 620;
    pub const NW_D1: Nm = 620;
    pub const NW_E: Nm = 240;
    pub const NW_F: Nm = 240;

    pub const ACT_A: Nm = 150;
    pub const ACT_B: Nm = 210;
    pub const ACT_C: Nm = 230;

    pub const TGO_A: Nm = 270;
    pub const TGO_B: Nm = 270;
    pub const TGO_C: Nm = 340;
    pub const TGO_F: Nm = 860;

    pub const GAT_A3: Nm = 450;
    pub const GAT_A4: Nm = 400;
    pub const GAT_B: Nm = 180;
    pub const GAT_B1: Nm = 250;
    pub const GAT_C: Nm = 180;
    pub const GAT_D: Nm = 70;

    pub const PSD_C1: Nm = 30;
    pub const PSD_D: Nm = 180;
    pub const PSD_D1: Nm = 30;
    pub const PSD_I1: Nm = 400;
    pub const PSD_J1: Nm = 400;

    pub const CNT_A: Nm = 160;
    pub const CNT_B: Nm = 180;
    pub const CNT_C: Nm = 70;
    pub const CNT_D: Nm = 70;
    pub const CNT_E: Nm = 140;
    pub const CNT_F: Nm = 110;
    pub const CNT_G2: Nm = 90;

    pub const M1_A: Nm = 160;
    pub const M1_B: Nm = 180;
    pub const M1_C1: Nm = 50;
    /// M1.e: space beside Metal1 wider than 0.3 um over a parallel run of more than 1 um.
    pub const M1_E: Nm = 220;
    /// M1.d, in square nanometres.
    pub const M1_D: i128 = 90_000;

    pub const V1_A: Nm = 190;
    pub const V1_B: Nm = 220;
    /// V1.b1: space in one direction within an array of more than V1.b1_nr rows and columns.
    pub const V1_B1: Nm = 290;
    pub const V1_C: Nm = 10;
    pub const V1_C1: Nm = 50;

    /// Vn (n = 2 to 4) for Via2 and Via3.
    pub const VN_A: Nm = 190;
    pub const VN_B: Nm = 220;
    pub const VN_B1: Nm = 290;
    /// Rows and columns that an array may hold at the plain via space (V1.b1, Vn.b1).
    pub const VN_B1_NR: usize = 3;
    pub const VN_C: Nm = 5;
    pub const VN_C1: Nm = 50;

    /// Mn (n = 2 to 5) for Metal2, Metal3 and Metal4.
    pub const MN_A: Nm = 200;
    pub const MN_B: Nm = 210;
    pub const MN_C: Nm = 5;
    pub const MN_C1: Nm = 50;
    /// Mn.d, in square nanometres.
    pub const MN_D: i128 = 144_000;
    /// Mn.e: space beside Metal(n) wider than 0.39 um over a parallel run of more than 1 um.
    pub const MN_E: Nm = 240;
    /// Mn.e applies beside a line wider than this.
    pub const MN_E_W: Nm = 390;
    /// Mn.e applies over a parallel run longer than this.
    pub const MN_E_CR: Nm = 1000;

    pub const LU_A: Nm = 20_000;
    pub const LU_B: Nm = 20_000;

    // guard ring
    pub const NW_B: Nm = 620;
    pub const NW_B1: Nm = 1800;
    pub const NW_D: Nm = 310;
    pub const NW_F1: Nm = 620;
    /// Act.e, in square nanometres.
    pub const ACT_E: i128 = 150_000;
    pub const PSD_B: Nm = 310;
    pub const PSD_J: Nm = 300;
    /// pSD.l, in square nanometres.
    pub const PSD_L: i128 = 250_000;
    pub const CNT_B1: Nm = 200;
    pub const TV1_A: Nm = 420;
    pub const TV1_B: Nm = 420;
    pub const TV1_C: Nm = 100;
    pub const TV1_D: Nm = 420;
    pub const TM1_A: Nm = 1640;
    pub const TM1_B: Nm = 1640;

    /// Values that the kit's rule table does not hold and its DRC deck states only in a
    /// rule's message: name, the deck's rule, value in micrometres.
    pub const DECK_ONLY: &[(&str, &str, f64)] = &[("Mn_c1", "M2.c1", MN_C1 as f64 / 1000.0)];

    /// Every value above under the name that the kit's DRC deck gives it, in micrometres.
    pub const TABLE: &[(&str, f64)] = &[
        ("grid", GRID as f64 / 1000.0),
        ("NW_a", NW_A as f64 / 1000.0),
        ("NW_c1", NW_C1 as f64 / 1000.0),
        ("NW_d1", NW_D1 as f64 / 1000.0),
        ("NW_e", NW_E as f64 / 1000.0),
        ("NW_f", NW_F as f64 / 1000.0),
        ("Act_a", ACT_A as f64 / 1000.0),
        ("Act_b", ACT_B as f64 / 1000.0),
        ("Act_c", ACT_C as f64 / 1000.0),
        ("TGO_a", TGO_A as f64 / 1000.0),
        ("TGO_b", TGO_B as f64 / 1000.0),
        ("TGO_c", TGO_C as f64 / 1000.0),
        ("TGO_f", TGO_F as f64 / 1000.0),
        ("Gat_a3", GAT_A3 as f64 / 1000.0),
        ("Gat_a4", GAT_A4 as f64 / 1000.0),
        ("Gat_b", GAT_B as f64 / 1000.0),
        ("Gat_b1", GAT_B1 as f64 / 1000.0),
        ("Gat_c", GAT_C as f64 / 1000.0),
        ("Gat_d", GAT_D as f64 / 1000.0),
        ("pSD_c1", PSD_C1 as f64 / 1000.0),
        ("pSD_d", PSD_D as f64 / 1000.0),
        ("pSD_d1", PSD_D1 as f64 / 1000.0),
        ("pSD_i1", PSD_I1 as f64 / 1000.0),
        ("pSD_j1", PSD_J1 as f64 / 1000.0),
        ("Cnt_a", CNT_A as f64 / 1000.0),
        ("Cnt_b", CNT_B as f64 / 1000.0),
        ("Cnt_c", CNT_C as f64 / 1000.0),
        ("Cnt_d", CNT_D as f64 / 1000.0),
        ("Cnt_e", CNT_E as f64 / 1000.0),
        ("Cnt_f", CNT_F as f64 / 1000.0),
        ("Cnt_g2", CNT_G2 as f64 / 1000.0),
        ("M1_a", M1_A as f64 / 1000.0),
        ("M1_b", M1_B as f64 / 1000.0),
        ("M1_c1", M1_C1 as f64 / 1000.0),
        ("M1_d", M1_D as f64 / 1.0e6),
        ("M1_e", M1_E as f64 / 1000.0),
        ("V1_a", V1_A as f64 / 1000.0),
        ("V1_b", V1_B as f64 / 1000.0),
        ("V1_b1", V1_B1 as f64 / 1000.0),
        ("V1_c", V1_C as f64 / 1000.0),
        ("V1_c1", V1_C1 as f64 / 1000.0),
        ("Vn_a", VN_A as f64 / 1000.0),
        ("Vn_b", VN_B as f64 / 1000.0),
        ("Vn_b1", VN_B1 as f64 / 1000.0),
        ("Vn_b1_nr", VN_B1_NR as f64),
        ("Vn_c", VN_C as f64 / 1000.0),
        ("Vn_c1", VN_C1 as f64 / 1000.0),
        ("Mn_a", MN_A as f64 / 1000.0),
        ("Mn_b", MN_B as f64 / 1000.0),
        ("Mn_c", MN_C as f64 / 1000.0),
        ("Mn_d", MN_D as f64 / 1.0e6),
        ("Mn_e", MN_E as f64 / 1000.0),
        ("Mn_e_w", MN_E_W as f64 / 1000.0),
        ("Mn_e_cr", MN_E_CR as f64 / 1000.0),
        ("LU_a", LU_A as f64 / 1000.0),
        ("LU_b", LU_B as f64 / 1000.0),
        ("NW_b", NW_B as f64 / 1000.0),
        ("NW_b1", NW_B1 as f64 / 1000.0),
        ("NW_d", NW_D as f64 / 1000.0),
        ("NW_f1", NW_F1 as f64 / 1000.0),
        ("Act_e", ACT_E as f64 / 1.0e6),
        ("pSD_b", PSD_B as f64 / 1000.0),
        ("pSD_j", PSD_J as f64 / 1000.0),
        ("pSD_l", PSD_L as f64 / 1.0e6),
        ("Cnt_b1", CNT_B1 as f64 / 1000.0),
        ("TV1_a", TV1_A as f64 / 1000.0),
        ("TV1_b", TV1_B as f64 / 1000.0),
        ("TV1_c", TV1_C as f64 / 1000.0),
        ("TV1_d", TV1_D as f64 / 1000.0),
        ("TM1_a", TM1_A as f64 / 1000.0),
        ("TM1_b", TM1_B as f64 / 1000.0),
    ];
}

/// Thick-oxide device flavours of the kit.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Flavour {
    HvNmos,
    HvPmos,
}

impl Flavour {
    pub fn model(self) -> &'static str {
        match self {
            Flavour::HvNmos => "sg13_hv_nmos",
            Flavour::HvPmos => "sg13_hv_pmos",
        }
    }

    /// Shortest gate (Gat.a3 for the nmos, Gat.a4 for the pmos).
    pub fn min_length(self) -> (Nm, &'static str) {
        match self {
            Flavour::HvNmos => (rules::GAT_A3, "Gat.a3"),
            Flavour::HvPmos => (rules::GAT_A4, "Gat.a4"),
        }
    }

    pub fn is_pmos(self) -> bool {
        self == Flavour::HvPmos
    }

    /// Reads a flavour by model name or short name.
    pub fn parse(text: &str) -> Result<Flavour, String> {
        match text.to_ascii_lowercase().as_str() {
            "sg13_hv_nmos" | "hv_nmos" | "nmos" => Ok(Flavour::HvNmos),
            "sg13_hv_pmos" | "hv_pmos" | "pmos" => Ok(Flavour::HvPmos),
            "sg13_lv_nmos" | "sg13_lv_pmos" => Err(format!(
                "flavour '{text}': the library draws only the kit's 3.3 V thick-oxide devices \
                 (sg13_hv_nmos, sg13_hv_pmos)"
            )),
            _ => Err(format!(
                "flavour '{text}': ihp-sg13g2 has no such device (use sg13_hv_nmos or sg13_hv_pmos)"
            )),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_flavours() {
        assert_eq!(Flavour::parse("sg13_hv_pmos"), Ok(Flavour::HvPmos));
        assert_eq!(Flavour::parse("NMOS"), Ok(Flavour::HvNmos));
        assert!(Flavour::parse("nokit_nmos").unwrap_err().contains("no such device"));
        assert!(Flavour::parse("sg13_lv_nmos").unwrap_err().contains("thick-oxide"));
    }

    #[test]
    fn layer_numbers_round_trip() {
        for layer in Layer::ALL {
            let (l, d) = layer.gds();
            assert_eq!(Layer::from_gds(l, d), Some(layer));
        }
    }
}
