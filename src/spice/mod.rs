pub mod deck;
pub mod ffi;
pub mod session;
