//! moat-watch: critical charge of ASAP7 storage cells

pub mod agreement;
pub mod baseline;
pub mod cache;
pub mod card;
pub mod config;
pub mod corners;
pub mod deck;
pub mod diff;
pub mod engine;
pub mod finder;
pub mod kit;
pub mod measure;
pub mod nbti;
pub mod netlist;
pub mod playback;
pub mod plot;
pub mod pool;
pub mod report;
pub mod rerun;
pub mod run;
pub mod search;
pub mod setup;
pub mod spread;
pub mod table;
pub mod variation;
pub mod worker;
