//! moat-watch: critical charge of ASAP7 storage cells

pub mod cache;
pub mod config;
pub mod deck;
pub mod finder;
pub mod kit;
pub mod measure;
pub mod netlist;
pub mod playback;
pub mod report;
pub mod pool;
pub mod run;
pub mod search;
pub mod setup;
pub mod table;
