use std::path::Path;

use serde::Deserialize;

use crate::error::{Context, Result};
use crate::fail;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub kit: KitSettings,
    pub characterize: Settings,
    pub cells: Vec<String>,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct KitSettings {
    pub pdk: String,
    pub library: String,
    /// Corner of the shipped Liberty whose header attributes are copied.
    pub header: String,
    pub models: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Settings {
    pub default_corner: String,
    /// Corner whose inv_1 FO4 delay the speed ratio of every corner is taken against.
    pub reference_corner: String,
    pub speed_cell: String,
    pub workers: usize,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Config {
    pub fn read(path: &Path) -> Result<Config> {
        let text = std::fs::read_to_string(path).context(|| format!("reading {}", path.display()))?;
        Config::parse(&text).context(|| format!("{}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Config> {
        let config: Config = toml::from_str(text)?;
        config.check()?;
        Ok(config)
    }

    fn check(&self) -> Result<()> {
        if self.cells.is_empty() {
            fail!("no cells are listed");
        }
        for (i, corner) in self.corners.iter().enumerate() {
            if self.corners[..i].iter().any(|other| other.name == corner.name) {
                fail!("corner {} is listed twice", corner.name);
            }
            if !(corner.vdd > 0.0 && corner.vdd < 5.0) {
                fail!("corner {} has a supply of {} V", corner.name, corner.vdd);
            }
            if !["tt", "ss", "ff", "sf", "fs"].contains(&corner.process.as_str()) {
                fail!("corner {} names process {}, which the models have no section for", corner.name, corner.process);
            }
        }
        for name in [&self.characterize.default_corner, &self.characterize.reference_corner] {
            self.corner(name)?;
        }
        if !self.cells.contains(&self.characterize.speed_cell) {
            fail!("the speed cell {} is not among the cells", self.characterize.speed_cell);
        }
        if self.characterize.workers == 0 {
            fail!("workers must be at least 1");
        }
        Ok(())
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        match self.corners.iter().find(|corner| corner.name == name) {
            Some(corner) => Ok(corner),
            None => fail!("no corner {name} in the configuration"),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
cells = ["sky130_fd_sc_hd__inv_1"]
[kit]
pdk = "sky130A"
library = "sky130_fd_sc_hd"
header = "tt_025C_1v80"
models = "libs.tech/combined/sky130.lib.spice"
[characterize]
default_corner = "tt_025C_1v20"
reference_corner = "tt_025C_1v80"
speed_cell = "sky130_fd_sc_hd__inv_1"
workers = 2
[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
[[corner]]
name = "tt_025C_1v20"
process = "tt"
vdd = 1.2
temp = 25
"#;

    #[test]
    fn good_configuration_reads() {
        let config = Config::parse(GOOD).unwrap();
        assert_eq!(config.corner("tt_025C_1v20").unwrap().vdd, 1.2);
    }

    #[test]
    fn garbled_toml_fails() {
        assert!(Config::parse(&GOOD.replace("vdd = 1.2", "vdd = = 1.2")).is_err());
    }

    #[test]
    fn unknown_key_fails() {
        assert!(Config::parse(&GOOD.replace("workers = 2", "workers = 2\nthreads = 4")).is_err());
    }

    #[test]
    fn missing_default_corner_fails_naming_it() {
        let error =
            Config::parse(&GOOD.replace("default_corner = \"tt_025C_1v20\"", "default_corner = \"tt_025C_0v90\""))
                .unwrap_err();
        assert!(error.0.contains("tt_025C_0v90"), "{error}");
    }

    #[test]
    fn unknown_process_fails() {
        assert!(Config::parse(&GOOD.replacen("process = \"tt\"", "process = \"xx\"", 1)).is_err());
    }
}
