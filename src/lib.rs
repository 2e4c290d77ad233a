// codrift library

pub mod cache;
pub mod cell;
pub mod check;
pub mod deck;
pub mod dropin;
pub mod grid;
pub mod interrupt;
pub mod kit;
pub mod liberty;
pub mod manifest;
pub mod measure;
pub mod ngspice;
pub mod pool;
pub mod report;
pub mod results;
pub mod run;
