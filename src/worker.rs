use std::fs::File;
use std::io::{BufRead, BufReader, Write};
use std::os::fd::FromRawFd;
use std::path::Path;

use crate::error::Result;
use crate::fail;
use crate::measure;
use crate::protocol::{Observation, Point, Probe, Reading, Reply, Request};
use crate::spice::session::Session;

extern "C" {
    fn dup(fd: i32) -> i32;
    fn dup2(old: i32, new: i32) -> i32;
}

/// Serves one circuit on stdin and stdout until stdin closes.
pub fn serve(run_folder: &Path, log_name: &str) -> Result<()> {
    std::fs::create_dir_all(run_folder)?;
    std::env::set_current_dir(run_folder)?;

    // Replies go to a copy of stdout, and stdout itself to stderr, so that nothing
    // the library prints directly can break the reply stream.
    let replies = unsafe {
        let copy = dup(1);
        if copy < 0 || dup2(2, 1) < 0 {
            fail!("could not set aside stdout for replies");
        }
        File::from_raw_fd(copy)
    };
    let mut replies = std::io::LineWriter::new(replies);
    let mut log = File::create(format!("{log_name}.log"))?;

    let mut session: Option<Session> = None;
    for line in BufReader::new(std::io::stdin()).lines() {
        let line = line?;
        let reply = match serde_json::from_str::<Request>(&line) {
            Ok(Request::Load { deck }) => {
                std::fs::write(format!("{log_name}.sp"), deck.join("\n") + "\n")?;
                load(&mut session, &deck)
            }
            Ok(Request::Run(point)) => match session.as_mut() {
                Some(session) => run(session, &point),
                None => Err(crate::error!("a point came before the circuit")),
            },
            Ok(Request::Statistics { names }) => match session.as_mut() {
                Some(session) => statistics(session, &names),
                None => Err(crate::error!("statistics were asked for before the circuit")),
            },
            Err(error) => Err(crate::error!("unreadable request: {error}")),
        };
        if let Some(session) = session.as_mut() {
            for entry in session.take_log() {
                writeln!(log, "{entry}")?;
            }
        }
        let reply = reply.unwrap_or_else(|error| Reply::Failed(error.0));
        let failed = matches!(reply, Reply::Failed(_));
        writeln!(replies, "{}", serde_json::to_string(&reply)?)?;
        if failed {
            break;
        }
    }
    Ok(())
}

fn load(session: &mut Option<Session>, deck: &[String]) -> Result<Reply> {
    if session.is_some() {
        fail!("this worker already serves a circuit");
    }
    let mut started = Session::start()?;
    let version = started.version()?;
    for command in crate::spice::deck::PRELUDE {
        started.command(command)?;
    }
    started.load(deck)?;
    *session = Some(started);
    Ok(Reply::Loaded { version })
}

fn run(session: &mut Session, point: &Point) -> Result<Reply> {
    let before = Session::accepted_points();
    for command in &point.commands {
        session.command(command)?;
    }
    let time_points = (Session::accepted_points() - before) as usize;

    let time = match point.stop {
        Some(stop) => {
            let time = session.vector("time")?;
            let end = *time.last().unwrap();
            if (end - stop).abs() > 1e-6 * stop {
                fail!("the transient ended at {end} s, not at its stop time {stop} s");
            }
            Some(time)
        }
        None => None,
    };

    let mut readings = Vec::with_capacity(point.probes.len());
    for probe in &point.probes {
        readings.push(read(session, time.as_deref(), probe)?);
    }
    session.command("destroy all")?;
    Ok(Reply::Observed(Observation { readings, time_points }))
}

fn statistics(session: &mut Session, names: &[String]) -> Result<Reply> {
    Ok(Reply::Printed(session.command(&rusage(names)?)?))
}

/// The `rusage` command for the named statistics; anything but plain names fails.
fn rusage(names: &[String]) -> Result<String> {
    if names.is_empty() || names.iter().any(|name| name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric()))
    {
        fail!("statistics {names:?} are not names that rusage takes");
    }
    Ok(format!("rusage {}", names.join(" ")))
}

fn read(session: &Session, time: Option<&[f64]>, probe: &Probe) -> Result<Reading> {
    match (probe, time) {
        (Probe::Crossings { vector, levels }, Some(time)) => {
            let values = session.vector(vector)?;
            Ok(Reading::Crossings(levels.iter().map(|level| measure::crossings(time, &values, *level)).collect()))
        }
        (Probe::Integral { vector, from, to }, Some(time)) => {
            let values = session.vector(vector)?;
            Ok(Reading::Number(measure::integral(time, &values, *from, *to)?))
        }
        (Probe::Value { vector, time: at }, Some(time)) => {
            let values = session.vector(vector)?;
            Ok(Reading::Number(measure::value_at(time, &values, *at)?))
        }
        (Probe::Release { vector, time: at, share }, Some(time)) => {
            let values = session.vector(vector)?;
            Ok(match measure::release(time, &values, *at, *share)? {
                Some(released) => Reading::Number(released),
                None => Reading::Missing,
            })
        }
        (Probe::Value { vector, .. }, None) => {
            let values = session.vector(vector)?;
            if values.len() != 1 {
                fail!("operating point vector {vector} holds {} values", values.len());
            }
            Ok(Reading::Number(values[0]))
        }
        (probe, None) => fail!("{probe:?} needs a transient"),
    }
}

#[cfg(test)]
mod tests {
    use super::rusage;

    #[test]
    fn statistics_are_asked_for_by_plain_names_only() {
        let names = |list: &[&str]| list.iter().map(|name| name.to_string()).collect::<Vec<_>>();
        assert_eq!(rusage(&names(&["time", "accept"])).unwrap(), "rusage time accept");
        assert!(rusage(&names(&[])).is_err());
        assert!(rusage(&names(&["time", ""])).is_err());
        assert!(rusage(&names(&["time quit"])).is_err());
        assert!(rusage(&names(&["time\nquit"])).is_err());
    }
}
