use std::ffi::{CStr, CString};
use std::os::raw::{c_char, c_int, c_void};
use std::sync::atomic::{AtomicU64, Ordering};
use std::sync::Mutex;

use super::ffi;
use crate::error::Result;
use crate::fail;

struct Output {
    lines: Vec<String>,
    exit: Option<i32>,
}

static OUTPUT: Mutex<Output> = Mutex::new(Output { lines: Vec::new(), exit: None });
static ACCEPTED_POINTS: AtomicU64 = AtomicU64::new(0);
static STARTED: Mutex<bool> = Mutex::new(false);

// CALLBACKS
unsafe extern "C" fn send_char(text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    if !text.is_null() {
        let line = CStr::from_ptr(text).to_string_lossy().into_owned();
        OUTPUT.lock().unwrap().lines.push(line);
    }
    0
}

unsafe extern "C" fn send_stat(_text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn controlled_exit(
    status: c_int,
    _unload: bool,
    _quit: bool,
    _id: c_int,
    _user: *mut c_void,
) -> c_int {
    OUTPUT.lock().unwrap().exit = Some(status);
    0
}

unsafe extern "C" fn send_data(
    _values: *mut ffi::VectorValuesAll,
    _count: c_int,
    _id: c_int,
    _user: *mut c_void,
) -> c_int {
    ACCEPTED_POINTS.fetch_add(1, Ordering::Relaxed);
    0
}

unsafe extern "C" fn send_init_data(_info: *mut ffi::PlotInitInfo, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

/// Longest command sent. ngspice 45's shared library misreads a longer one without an error:
/// an `alter` of a PWL of 1297 characters gave a wrong waveform where one of 881 was read right.
pub const MAX_COMMAND: usize = 800;

/// The one ngspice session of this process.
pub struct Session {
    log: Vec<String>,
}

impl Session {
    pub fn start() -> Result<Session> {
        let mut started = STARTED.lock().unwrap();
        if *started {
            fail!("an ngspice session is already running in this process");
        }
        unsafe {
            let status = ffi::ngSpice_Init(
                Some(send_char),
                Some(send_stat),
                Some(controlled_exit),
                Some(send_data),
                Some(send_init_data),
                None,
                std::ptr::null_mut(),
            );
            if status != 0 {
                fail!("ngSpice_Init returned {status}");
            }
        }
        *started = true;
        let mut session = Session { log: Vec::new() };
        session.command("set num_threads=1")?;
        Ok(session)
    }

    /// Runs one command and fails on any error that ngspice reports.
    pub fn command(&mut self, command: &str) -> Result<Vec<String>> {
        if command.len() > MAX_COMMAND {
            fail!(
                "a command of {} characters is longer than ngspice reads whole: {}...",
                command.len(),
                &command[..80]
            );
        }
        take_lines();
        let text = CString::new(command).map_err(|_| crate::error!("command holds a NUL byte: {command}"))?;
        let status = unsafe { ffi::ngSpice_Command(text.as_ptr() as *mut c_char) };
        let lines = take_lines();
        self.log.push(format!("> {command}"));
        self.log.extend(lines.iter().cloned());
        check(command, status, &lines)?;
        Ok(lines)
    }

    /// Sends a circuit, one line per entry, the first being its title.
    pub fn load(&mut self, deck: &[String]) -> Result<()> {
        take_lines();
        let owned: Vec<CString> = deck
            .iter()
            .map(|line| CString::new(line.as_str()))
            .collect::<std::result::Result<_, _>>()
            .map_err(|_| crate::error!("deck line holds a NUL byte"))?;
        let mut pointers: Vec<*mut c_char> = owned.iter().map(|line| line.as_ptr() as *mut c_char).collect();
        pointers.push(std::ptr::null_mut());
        let status = unsafe { ffi::ngSpice_Circ(pointers.as_mut_ptr()) };
        let lines = take_lines();
        self.log.push("> (circuit)".to_string());
        self.log.extend(lines.iter().cloned());
        check("loading the circuit", status, &lines)
    }

    /// A vector of the current plot, read from memory.
    pub fn vector(&self, name: &str) -> Result<Vec<f64>> {
        let text = CString::new(name).map_err(|_| crate::error!("vector name holds a NUL byte"))?;
        let info = unsafe { ffi::ngGet_Vec_Info(text.as_ptr() as *mut c_char) };
        take_lines();
        if info.is_null() {
            fail!("ngspice has no vector {name}");
        }
        let info = unsafe { &*info };
        if info.real.is_null() || info.length < 1 {
            fail!("vector {name} holds no real data");
        }
        let values = unsafe { std::slice::from_raw_parts(info.real, info.length as usize) };
        if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
            fail!("vector {name} holds {bad}");
        }
        Ok(values.to_vec())
    }

    pub fn version(&mut self) -> Result<String> {
        let lines = self.command("version -s")?;
        lines
            .iter()
            .map(|line| line.trim_start_matches("stdout").trim())
            .find(|line| line.contains("ngspice-"))
            .map(|line| line.trim_matches('*').trim().to_string())
            .ok_or_else(|| crate::error!("ngspice printed no version: {lines:?}"))
    }

    pub fn accepted_points() -> u64 {
        ACCEPTED_POINTS.load(Ordering::Relaxed)
    }

    pub fn take_log(&mut self) -> Vec<String> {
        std::mem::take(&mut self.log)
    }
}

fn take_lines() -> Vec<String> {
    std::mem::take(&mut OUTPUT.lock().unwrap().lines)
}

fn check(what: &str, status: c_int, lines: &[String]) -> Result<()> {
    if let Some(code) = OUTPUT.lock().unwrap().exit.take() {
        fail!("ngspice exited with status {code} during {what}: {}", lines.join(" | "));
    }
    let bad: Vec<&String> = lines.iter().filter(|line| is_error(line)).collect();
    if !bad.is_empty() {
        fail!(
            "ngspice reported an error during {what}: {}",
            bad.iter().map(|line| line.as_str()).collect::<Vec<_>>().join(" | ")
        );
    }
    if status != 0 {
        fail!("ngspice returned {status} for {what}: {}", lines.join(" | "));
    }
    Ok(())
}

/// Whether an output line of ngspice reports a failure.
pub fn is_error(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    lower.contains("error")
        || lower.contains("timestep too small")
        || lower.contains("singular matrix")
        || lower.contains("no such vector")
        || lower.contains("unknown subckt")
        || lower.contains("could not find")
        || lower.contains("cannot find")
        || lower.contains("not found")
        || lower.contains("aborted")
}

#[cfg(test)]
mod tests {
    use super::{is_error, Session, MAX_COMMAND};

    #[test]
    fn a_long_command_fails_before_reaching_ngspice() {
        let mut session = Session::start().unwrap();
        let just_right = format!("echo {}", "x".repeat(MAX_COMMAND - 5));
        assert!(session.command(&just_right).is_ok());
        let too_long = format!("echo {}", "x".repeat(MAX_COMMAND - 4));
        let error = session.command(&too_long).unwrap_err();
        assert!(error.0.contains("longer"), "{error}");
        assert!(Session::start().is_err(), "a second session in one process");
    }

    #[test]
    fn error_lines_are_recognised() {
        assert!(is_error("stderr Error: no such device or model name cload_q"));
        assert!(is_error("stderr doAnalyses: TRAN:  Timestep too small; time = 1e-10"));
        assert!(is_error("stderr Error on line 12 : unknown subckt"));
        assert!(!is_error("stdout No. of Data Rows : 121"));
        assert!(!is_error("stdout Using KLU as Direct Linear Solver"));
    }
}
