use std::collections::{BTreeMap, BTreeSet};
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
    /// File of the groups whose check runs may leave out side states, as a pruning study wrote it.
    #[serde(default)]
    pub pruning: Option<String>,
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

    /// Groups of each cell whose check runs may leave out side states at a corner, from the
    /// pruning file; none where the configuration names no file.
    pub fn pruned_groups(&self) -> Result<PrunedGroups> {
        let Some(path) = &self.characterize.pruning else {
            return Ok(PrunedGroups::default());
        };
        let text = std::fs::read_to_string(path).context(|| format!("reading the pruning file {path}"))?;
        PrunedGroups::parse(&text).context(|| path.clone())
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        match self.corners.iter().find(|corner| corner.name == name) {
            Some(corner) => Ok(corner),
            None => fail!("no corner {name} in the configuration"),
        }
    }
}

// PRUNED GROUPS

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct PruningFile {
    #[serde(rename = "corner", default)]
    corners: Vec<PruningCorner>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct PruningCorner {
    name: String,
    #[serde(rename = "cell", default)]
    cells: Vec<PruningCell>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct PruningCell {
    name: String,
    groups: Vec<String>,
}

/// Groups covered by a pruning study, by corner and cell.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct PrunedGroups {
    groups: BTreeMap<(String, String), BTreeSet<String>>,
}

impl PrunedGroups {
    pub fn parse(text: &str) -> Result<PrunedGroups> {
        let file: PruningFile = toml::from_str(text)?;
        let mut groups: BTreeMap<(String, String), BTreeSet<String>> = BTreeMap::new();
        for corner in file.corners {
            for cell in corner.cells {
                let set = groups.entry((corner.name.clone(), cell.name.clone())).or_default();
                for group in cell.groups {
                    if !set.insert(group.clone()) {
                        fail!("group {group} of {} at {} is listed twice", cell.name, corner.name);
                    }
                }
            }
        }
        Ok(PrunedGroups { groups })
    }

    /// Groups of one cell at one corner; none where the study did not cover it.
    pub fn of(&self, corner: &str, cell: &str) -> BTreeSet<String> {
        self.groups.get(&(corner.to_string(), cell.to_string())).cloned().unwrap_or_default()
    }

    /// The file a study run writes, headed by the command that ran it.
    pub fn write(&self, command: &str) -> String {
        let mut text = format!(
            "# Generated by `{command}`.\n# Groups whose check runs may leave out side states: at every check run of the group the\n# worst of the states kept lay within a tenth of the refinement bound of the worst of all.\n"
        );
        let mut corner = String::new();
        for ((name, cell), groups) in &self.groups {
            if *name != corner {
                text.push_str(&format!("\n[[corner]]\nname = \"{name}\"\n"));
                corner = name.clone();
            }
            let list: Vec<String> = groups.iter().map(|group| format!("\"{group}\"")).collect();
            text.push_str(&format!("\n[[corner.cell]]\nname = \"{cell}\"\ngroups = [{}]\n", list.join(", ")));
        }
        text
    }

    pub fn insert(&mut self, corner: &str, cell: &str, groups: BTreeSet<String>) {
        self.groups.insert((corner.to_string(), cell.to_string()), groups);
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
    fn a_pruning_file_gives_the_groups_of_each_cell_and_corner_and_reads_back_as_written() {
        let mut groups = PrunedGroups::default();
        let set: BTreeSet<String> = ["B1 to Y (negative_unate)".to_string()].into();
        groups.insert("tt_025C_1v20", "sky130_fd_sc_hd__o311ai_1", set.clone());
        groups.insert("tt_025C_1v20", "sky130_fd_sc_hd__fa_1", BTreeSet::new());
        let text = groups.write("uptic characterize --pruning-study");
        assert!(text.starts_with("# Generated by `uptic characterize --pruning-study`."), "{text}");
        let back = PrunedGroups::parse(&text).unwrap();
        assert_eq!(back, groups);
        assert_eq!(back.of("tt_025C_1v20", "sky130_fd_sc_hd__o311ai_1"), set);
        assert!(back.of("tt_025C_1v80", "sky130_fd_sc_hd__o311ai_1").is_empty());
    }

    #[test]
    fn a_garbled_pruning_file_or_one_listing_a_group_twice_fails() {
        assert!(
            PrunedGroups::parse("[[corner]]\nname = \"tt\"\n[[corner.cell]]\nname = \"c\"\ngroups = [\"a\"").is_err()
        );
        assert!(PrunedGroups::parse("[[corner]]\nnom = \"tt\"\n").is_err());
        let twice = "[[corner]]\nname = \"tt\"\n[[corner.cell]]\nname = \"c\"\ngroups = [\"a\", \"a\"]\n";
        assert!(PrunedGroups::parse(twice).unwrap_err().0.contains("twice"));
        let missing = Config::parse(&GOOD.replace("workers = 2", "workers = 2\npruning = \"no-such-file.toml\""))
            .unwrap()
            .pruned_groups();
        assert!(missing.is_err());
    }

    #[test]
    fn unknown_process_fails() {
        assert!(Config::parse(&GOOD.replacen("process = \"tt\"", "process = \"xx\"", 1)).is_err());
    }
}
