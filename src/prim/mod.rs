//! Layout primitives

pub mod column;
pub mod guard_ring;
pub mod inverter;
pub mod mirror;
pub mod mos;
pub mod row;
pub mod switch_pair;
pub mod tap;

pub use column::{Column, ColumnRow, Line, Strap};
pub use guard_ring::{GuardRing, RingGeometry, RingKind};
pub use inverter::Inverter;
pub use mirror::Mirror;
pub use mos::{GateSide, Mos, MosNets};
pub use switch_pair::{Switch, SwitchPair};
