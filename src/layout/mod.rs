pub mod array;
pub mod cells;
pub mod gds;
pub mod geometry;
pub mod layers;
pub mod row;
pub mod rules;
