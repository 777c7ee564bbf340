//! Technology data

pub mod sg13g2;
