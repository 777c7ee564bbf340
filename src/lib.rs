//! Ketiq: typed layout primitives for IHP SG13G2 thick-oxide devices

pub mod catalogue;
pub mod cell;
pub mod emit;
pub mod error;
pub mod geom;
pub mod klvs;
pub mod prim;
pub mod sim;
pub mod tech;
pub mod tiq;
pub mod units;

pub use error::{Error, Result};
