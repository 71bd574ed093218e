pub mod characterise;
pub mod comparisons;
pub mod layout;
pub mod netlist;
pub mod results;
pub mod sizing;
pub mod spice;
pub mod taylor;
