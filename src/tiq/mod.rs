//! Comparator bank of the TIQ flash converter

pub mod bank;
pub mod decoder;
pub mod design;
pub mod estimate;
pub mod floorplan;
pub mod sizing;
pub mod slice;
