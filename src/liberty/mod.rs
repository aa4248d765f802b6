pub mod header;
pub mod parser;
pub mod table;
pub mod writer;
