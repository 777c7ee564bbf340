//! Comparator bank of the TIQ flash converter

pub mod estimate;
pub mod slice;
