//! Declarations of the functions and structs of ngspice's sharedspice.h that UPTIC uses.

use std::os::raw::{c_char, c_int, c_short, c_void};

#[repr(C)]
pub struct NgComplex {
    pub real: f64,
    pub imaginary: f64,
}

#[repr(C)]
pub struct VectorInfo {
    pub name: *mut c_char,
    pub kind: c_int,
    pub flags: c_short,
    pub real: *mut f64,
    pub complex: *mut NgComplex,
    pub length: c_int,
}

#[repr(C)]
pub struct VectorValue {
    pub name: *mut c_char,
    pub real: f64,
    pub imaginary: f64,
    pub is_scale: bool,
    pub is_complex: bool,
}

#[repr(C)]
pub struct VectorValuesAll {
    pub count: c_int,
    pub index: c_int,
    pub values: *mut *mut VectorValue,
}

#[repr(C)]
pub struct VectorInitInfo {
    pub number: c_int,
    pub name: *mut c_char,
    pub is_real: bool,
    pub data: *mut c_void,
    pub scale: *mut c_void,
}

#[repr(C)]
pub struct PlotInitInfo {
    pub name: *mut c_char,
    pub title: *mut c_char,
    pub date: *mut c_char,
    pub kind: *mut c_char,
    pub count: c_int,
    pub vectors: *mut *mut VectorInitInfo,
}

pub type SendChar = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
pub type SendStat = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
pub type ControlledExit = unsafe extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
pub type SendData = unsafe extern "C" fn(*mut VectorValuesAll, c_int, c_int, *mut c_void) -> c_int;
pub type SendInitData = unsafe extern "C" fn(*mut PlotInitInfo, c_int, *mut c_void) -> c_int;
pub type BackgroundThreadRunning = unsafe extern "C" fn(bool, c_int, *mut c_void) -> c_int;

extern "C" {
    pub fn ngSpice_Init(
        send_char: Option<SendChar>,
        send_stat: Option<SendStat>,
        controlled_exit: Option<ControlledExit>,
        send_data: Option<SendData>,
        send_init_data: Option<SendInitData>,
        background_thread_running: Option<BackgroundThreadRunning>,
        user_data: *mut c_void,
    ) -> c_int;
    pub fn ngSpice_Command(command: *mut c_char) -> c_int;
    pub fn ngSpice_Circ(lines: *mut *mut c_char) -> c_int;
    pub fn ngGet_Vec_Info(name: *mut c_char) -> *mut VectorInfo;
    pub fn ngSpice_CurPlot() -> *mut c_char;
}
