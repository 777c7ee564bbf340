//! Layout primitives

pub mod inverter;
pub mod mos;
pub mod row;
pub mod switch_pair;
pub mod tap;

pub use inverter::Inverter;
pub use mos::{GateSide, Mos, MosNets};
pub use switch_pair::{Switch, SwitchPair};
