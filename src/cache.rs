use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use sha2::{Digest, Sha256};

use crate::error::{Context, Result};
use crate::protocol::{Observation, Point};

/// Version of the measurement code; a change that alters what a point reads must raise it.
pub const MEASURE_VERSION: u32 = 2;

/// Writes so far in this process, which keep two threads' temporary files apart.
static WRITES: AtomicUsize = AtomicUsize::new(0);

/// Observations on disk under the SHA-256 of all that decides them.
pub struct Cache {
    folder: PathBuf,
    file_hashes: Mutex<BTreeMap<PathBuf, String>>,
}

impl Cache {
    pub fn new(folder: &Path) -> Cache {
        Cache { folder: folder.to_path_buf(), file_hashes: Mutex::new(BTreeMap::new()) }
    }

    /// Key of a circuit: its lines, every file they reach, and the simulator's version.
    pub fn circuit_key(&self, deck: &[String], ngspice_version: &str) -> Result<String> {
        let mut hasher = Sha256::new();
        hasher.update(format!("uptic measure {MEASURE_VERSION}\n"));
        hasher.update(format!("ngspice {ngspice_version}\n"));
        for line in crate::spice::deck::PRELUDE {
            hasher.update(line);
            hasher.update("\n");
        }
        for line in deck {
            hasher.update(line);
            hasher.update("\n");
        }
        let mut reached = BTreeMap::new();
        for line in deck {
            if let Some(path) = included_file(line, Path::new("")) {
                self.reach(&path, &mut reached)?;
            }
        }
        for (path, hash) in &reached {
            hasher.update(format!("file {} {hash}\n", path.display()));
        }
        Ok(hex(&hasher.finalize()))
    }

    /// Key of one point of a circuit: its exact ordered commands and probes.
    pub fn point_key(circuit_key: &str, point: &Point) -> Result<String> {
        let mut hasher = Sha256::new();
        hasher.update(circuit_key);
        hasher.update("\n");
        hasher.update(serde_json::to_string(point)?);
        Ok(hex(&hasher.finalize()))
    }

    pub fn get(&self, key: &str) -> Result<Option<Observation>> {
        let path = self.path(key);
        match std::fs::read_to_string(&path) {
            Ok(text) => Ok(Some(
                serde_json::from_str(&text).context(|| format!("cache entry {} is unreadable", path.display()))?,
            )),
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(None),
            Err(error) => Err(error.into()),
        }
    }

    /// Writes an entry through a temporary file and a rename, so no half entry is ever read.
    pub fn put(&self, key: &str, observation: &Observation) -> Result<()> {
        let path = self.path(key);
        let folder = path.parent().unwrap();
        std::fs::create_dir_all(folder)?;
        let number = WRITES.fetch_add(1, Ordering::Relaxed);
        let temporary = folder.join(format!(".{key}.{}.{number}.tmp", std::process::id()));
        std::fs::write(&temporary, serde_json::to_string(observation)?)?;
        std::fs::rename(&temporary, &path)?;
        Ok(())
    }

    fn path(&self, key: &str) -> PathBuf {
        self.folder.join(&key[..2]).join(format!("{key}.json"))
    }

    /// Hashes a file and, through its .lib and .include lines, every file it reaches.
    fn reach(&self, path: &Path, reached: &mut BTreeMap<PathBuf, String>) -> Result<()> {
        if reached.contains_key(path) {
            return Ok(());
        }
        let known = self.file_hashes.lock().unwrap().get(path).cloned();
        let bytes = std::fs::read(path).context(|| format!("reading {}, which the deck includes", path.display()))?;
        let hash = match known {
            Some(hash) => hash,
            None => {
                let hash = hex(&Sha256::digest(&bytes));
                self.file_hashes.lock().unwrap().insert(path.to_path_buf(), hash.clone());
                hash
            }
        };
        reached.insert(path.to_path_buf(), hash);
        let text = String::from_utf8_lossy(&bytes);
        let folder = path.parent().unwrap_or(Path::new(""));
        for line in text.lines() {
            if let Some(next) = included_file(line, folder) {
                self.reach(&next, reached)?;
            }
        }
        Ok(())
    }
}

/// The file a `.include FILE` or `.lib FILE SECTION` line reads; `.lib SECTION` opens a section and reads none.
pub fn included_file(line: &str, folder: &Path) -> Option<PathBuf> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let keyword = words.first()?.to_ascii_lowercase();
    let file = match (keyword.as_str(), words.len()) {
        (".include" | ".inc", 2..) => words[1],
        (".lib", 3..) => words[1],
        _ => return None,
    };
    let file = file.trim_matches(|c| c == '"' || c == '\'');
    let path = Path::new(file);
    Some(if path.is_absolute() { path.to_path_buf() } else { folder.join(path) })
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::Edge;
    use crate::protocol::{Crossing, Probe, Reading};

    fn point(tran: &str) -> Point {
        Point {
            commands: vec!["alter cload_y = 1e-15".to_string(), tran.to_string()],
            stop: Some(1e-9),
            probes: vec![Probe::Crossings { vector: "y".to_string(), levels: vec![0.9] }],
        }
    }

    #[test]
    fn include_and_lib_lines_are_followed() {
        let folder = Path::new("/kit");
        assert_eq!(included_file(".include \"a.spice\"", folder), Some(PathBuf::from("/kit/a.spice")));
        assert_eq!(
            included_file(".lib \"/m/sky130.lib.spice\" tt", folder),
            Some(PathBuf::from("/m/sky130.lib.spice"))
        );
        assert_eq!(included_file(".lib tt", folder), None);
        assert_eq!(included_file("* .include a", folder), None);
    }

    #[test]
    fn a_changed_tran_line_changes_the_key() {
        let first = Cache::point_key("circuit", &point("tran 1e-12 1e-9 0 1e-12")).unwrap();
        let second = Cache::point_key("circuit", &point("tran 5e-13 1e-9 0 5e-13")).unwrap();
        assert_ne!(first, second);
    }

    #[test]
    fn an_included_file_changes_the_circuit_key() {
        let folder = std::env::temp_dir().join(format!("uptic-cache-test-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let top = folder.join("top.spice");
        let inner = folder.join("inner.spice");
        std::fs::write(&top, ".include inner.spice\n").unwrap();
        std::fs::write(&inner, "r1 a 0 1k\n").unwrap();
        let deck = vec!["* title".to_string(), format!(".lib \"{}\" tt", top.display())];
        let cache = Cache::new(&folder.join("cache"));
        let before = cache.circuit_key(&deck, "ngspice-45").unwrap();
        std::fs::write(&inner, "r1 a 0 2k\n").unwrap();
        let after = Cache::new(&folder.join("cache")).circuit_key(&deck, "ngspice-45").unwrap();
        assert_ne!(before, after);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_missing_included_file_fails() {
        let deck = vec![".include \"/nonexistent/uptic/none.spice\"".to_string()];
        assert!(Cache::new(Path::new("/tmp/none")).circuit_key(&deck, "ngspice-45").is_err());
    }

    /// Numbers from a fixed-seed sequence spread over twenty decades, as crossing times and
    /// charges are.
    fn awkward_numbers(count: usize) -> Vec<f64> {
        let mut state: u64 = 0x2545_f491_4f6c_dd1d;
        let mut numbers = Vec::with_capacity(count);
        for _ in 0..count {
            state ^= state << 13;
            state ^= state >> 7;
            state ^= state << 17;
            let mantissa = 1.0 + (state >> 11) as f64 / (1u64 << 53) as f64;
            let decade = (state % 20) as i32 - 18;
            numbers.push(mantissa * 10f64.powi(decade));
        }
        numbers
    }

    #[test]
    fn an_entry_gives_back_every_number_to_the_last_bit() {
        let folder = std::env::temp_dir().join(format!("uptic-cache-bits-{}", std::process::id()));
        let cache = Cache::new(&folder);
        // A breakpoint time that came back one unit in the last place off before the fix.
        let mut numbers = vec![4.371607993305045e-11, 130.65331632653061];
        numbers.extend(awkward_numbers(10_000));
        let crossings = numbers
            .chunks(100)
            .map(|chunk| chunk.iter().map(|&time| Crossing { time, edge: Edge::Rise }).collect())
            .collect();
        let observation = Observation { readings: vec![Reading::Crossings(crossings)], time_points: 7 };
        let key = "cd".repeat(32);
        cache.put(&key, &observation).unwrap();
        let back = cache.get(&key).unwrap().unwrap();
        let Reading::Crossings(levels) = &back.readings[0] else { panic!("the reading changed kind") };
        let times: Vec<u64> = levels.iter().flatten().map(|crossing| crossing.time.to_bits()).collect();
        let expected: Vec<u64> = numbers.iter().map(|number| number.to_bits()).collect();
        assert_eq!(times, expected);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn entries_round_trip_and_a_garbled_entry_fails() {
        let folder = std::env::temp_dir().join(format!("uptic-cache-entry-{}", std::process::id()));
        let cache = Cache::new(&folder);
        let key = "ab".repeat(32);
        assert!(cache.get(&key).unwrap().is_none());
        let observation = Observation { readings: vec![Reading::Number(1.5)], time_points: 10 };
        cache.put(&key, &observation).unwrap();
        assert_eq!(cache.get(&key).unwrap(), Some(observation));
        std::fs::write(cache.path(&key), "{ garbled").unwrap();
        assert!(cache.get(&key).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
