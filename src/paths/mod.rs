pub mod case;
pub mod engine;
pub mod generate;
pub mod opensta;
pub mod reference;
pub mod report;

use std::path::Path;

use crate::config::Corner;
use crate::error::{Context, Result};
use crate::kit::Kit;
use crate::nets::evaluate::Library;
use crate::nets::reference::Models;
use crate::nets::ReceiverLoads;
use crate::pool::Engine;

/// Where and with what a corner's path cases are timed.
pub struct Place<'a> {
    pub kit: &'a Kit,
    pub models: &'a Models,
    pub corner: &'a Corner,
    /// The build folder that holds the corner's library.
    pub build: &'a Path,
    /// The corner's folder of cases.
    pub cases: &'a Path,
    /// Folder for OpenSTA's files, one subfolder a case.
    pub work: &'a Path,
    pub engine: &'a Engine,
    pub workers: usize,
    /// Receivers for our engine, which runs only where they are given.
    pub receivers: Option<&'a dyn ReceiverLoads>,
}

/// Every case of a corner by ngspice in all its side states, by OpenSTA, and by our engine in
/// the side states that ngspice found worst.
pub fn time_corner(place: &Place) -> Result<Vec<report::Timed>> {
    let library_file = crate::library::library_path(place.build, &place.corner.name);
    let library = Library::read(&library_file)?;
    let files = case::case_files(place.cases)?;
    let loaded = files.iter().map(|file| reference::Loaded::read(file)).collect::<Result<Vec<_>>>()?;
    for one in &loaded {
        if one.case.corner != place.corner.name {
            crate::fail!("path case {} is written for {}, not {}", one.case.name, one.case.corner, place.corner.name);
        }
    }

    // ngspice
    let jobs = loaded
        .iter()
        .map(|one| reference::job(one, &library, place.kit, place.models, place.corner.vdd))
        .collect::<Result<Vec<_>>>()?;
    let mut references = Vec::new();
    for (one, result) in loaded.iter().zip(reference::run(place.engine, &jobs, place.workers)) {
        references.push(result.context(|| format!("ngspice runs of path case {}", one.case.name))?);
    }

    // OpenSTA
    let mut runs = Vec::new();
    for (file, one) in files.iter().zip(&loaded) {
        runs.push(opensta::time_case(&library_file, file, &place.work.join(&one.case.name))?);
    }

    // Our engine
    let ours = match place.receivers {
        None => None,
        Some(receivers) => {
            let combinations: Vec<[Vec<usize>; 2]> = references
                .iter()
                .map(|pair| {
                    [pair[0].reference().request.combination.clone(), pair[1].reference().request.combination.clone()]
                })
                .collect();
            Some(engine::time_paths(
                &loaded,
                &combinations,
                &library,
                receivers,
                place.kit,
                place.models,
                place.corner,
                place.engine,
                place.workers,
            )?)
        }
    };

    let mut timed = Vec::new();
    let mut ours = ours.map(|list| list.into_iter());
    for ((one, reference), sta) in loaded.into_iter().zip(references).zip(runs) {
        timed.push(report::Timed { case: one.case, reference, sta, ours: ours.as_mut().and_then(|list| list.next()) });
    }
    Ok(timed)
}

/// Signed error of a path or stage time against ngspice's, in percent of ngspice's.
pub fn error_pct(value: f64, reference: f64) -> f64 {
    100.0 * (value - reference) / reference
}

/// Position of the error of greatest size, the first of equals; none for no errors or one that is not finite.
pub fn worst(errors: &[f64]) -> Option<usize> {
    if errors.iter().any(|error| !error.is_finite()) {
        return None;
    }
    let mut found: Option<usize> = None;
    for (index, error) in errors.iter().enumerate() {
        if found.is_none_or(|known| error.abs() > errors[known].abs()) {
            found = Some(index);
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn an_error_is_signed_against_the_reference() {
        assert!((error_pct(110e-12, 100e-12) - 10.0).abs() < 1e-9);
        assert!((error_pct(90e-12, 100e-12) + 10.0).abs() < 1e-9);
    }

    #[test]
    fn the_worst_error_is_the_largest_in_size_in_any_order() {
        assert_eq!(worst(&[2.0, -9.0, 5.0]), Some(1));
        assert_eq!(worst(&[-9.0, 5.0, 2.0]), Some(0));
        assert_eq!(worst(&[5.0, 2.0, -9.0]), Some(2));
        assert_eq!(worst(&[3.0, -3.0]), Some(0));
        assert_eq!(worst(&[]), None);
        assert_eq!(worst(&[1.0, f64::INFINITY]), None);
    }
}
