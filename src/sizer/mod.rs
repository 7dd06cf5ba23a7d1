// ==================================================================================================
// mod.rs
// The sizer: tables, match model, predictions and sizing.json
// ==================================================================================================

// Lowest first: each module imports only those above it in this list.
pub mod plan;
pub mod gmid;
pub mod switch;
pub mod bank;
pub mod sizing;
pub mod switched;
pub mod matching;
pub mod weights;
pub mod predict;
pub mod size;
