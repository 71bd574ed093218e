pub mod characterise;
pub mod layout;
pub mod netlist;
pub mod sizing;
pub mod spice;
pub mod taylor;
