pub mod characterise;
pub mod comparisons;
pub mod layout;
pub mod netlist;
pub mod nsweep;
pub mod results;
pub mod sizing;
pub mod spice;
pub mod taylor;
#[cfg(test)]
mod testing;
