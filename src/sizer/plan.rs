// ==================================================================================================
// plan.rs
// Path count, leaves and cell plans that the sizer, netlister and tiler share
// ==================================================================================================

use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

/// Paths whose switches meet at rf
pub const PATHS: usize = 8;

/// Bias resistors and gm reference of rx_i, a cell of its own in the layout
pub const BIAS_CELL: &str = "rx_bias";

// --------------------------------------------------------------------------------------------------
// Leaves and cell plans
// --------------------------------------------------------------------------------------------------

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct LeafSpec {
    /// nmos, pmos, ptap, ntap, cmim or rppd
    pub kind: String,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub model: Option<String>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub w_finger_um: Option<f64>,
    /// Width of a cmim or rppd
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub w_um: Option<f64>,
    /// Gate length, or the length of a cmim or rppd
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub l_um: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub ng: Option<u32>,
    /// Finger width that sets a MOS leaf's height, above its own where the leaf must match another
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub outline_finger_um: Option<f64>,
    /// Least width of the leaf, wider where its device needs it
    pub width_um: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Placement {
    pub leaf: String,
    /// Netlist device name (MN becomes XMN) or tie name
    pub instance: String,
    /// Leaf port (g, s, d, b, plus, minus, a) to cell net
    pub nets: BTreeMap<String, String>,
    /// Substrate net of an nmos or rppd, well net of a pmos
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub body: Option<String>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct CellPlan {
    pub about: String,
    pub ports: Vec<String>,
    /// Bottom to top, all leaves of one width
    pub stack: Vec<Placement>,
    /// Metal3 tracks of each net (track k from x = 0.3 + 0.6 k um, 0.3 um wide)
    pub tracks: BTreeMap<String, Vec<u32>>,
}

/// Ports of a leaf kind, in name order
pub fn leaf_ports(kind: &str) -> &'static [&'static str] {
    match kind {
        "ptap" | "ntap" => &["b"],
        "cmim" => &["minus", "plus"],
        "rppd" => &["a", "b"],
        _ => &["d", "g", "s"],
    }
}

/// A leaf in a stack, with its ports' nets and its body net
pub fn place(leaf: &str, instance: &str, nets: &[(&str, &str)], body: Option<&str>) -> Placement {
    Placement {
        leaf: leaf.into(),
        instance: instance.into(),
        nets: nets.iter().map(|(port, net)| (port.to_string(), net.to_string())).collect(),
        body: body.map(str::to_string),
    }
}

/// Metal3 tracks of each net
pub fn tracks(list: &[(&str, &[u32])]) -> BTreeMap<String, Vec<u32>> {
    list.iter().map(|(net, numbers)| (net.to_string(), numbers.to_vec())).collect()
}
