//! ngspice runner

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::error::{Error, Result};

/// Lines of an ngspice log that void a run.
const FAULTS: [&str; 9] = [
    "error",
    "fatal",
    "simulation(s) aborted",
    "timestep too small",
    "singular matrix",
    "no such vector",
    "could not find",
    "unknown subckt",
    "gmin stepping failed",
];

/// Runs ngspice in batch mode, one process and one thread per run, each in its own folder.
#[derive(Clone, Debug)]
pub struct Ngspice {
    pub program: PathBuf,
    /// The kit's start-up file, copied into every run folder.
    pub spiceinit: PathBuf,
}

impl Ngspice {
    /// The ngspice on PATH with the kit under `$PDK_ROOT`.
    pub fn from_env() -> Result<Ngspice> {
        let root = std::env::var_os("PDK_ROOT")
            .filter(|r| !r.is_empty())
            .ok_or_else(|| Error::Design("PDK_ROOT is not set, so the kit's ngspice set-up cannot be found".into()))?;
        Ngspice::new("ngspice", Path::new(&root))
    }

    pub fn new(program: impl Into<PathBuf>, pdk_root: &Path) -> Result<Ngspice> {
        let spiceinit = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
        if !spiceinit.is_file() {
            return Err(Error::Io(format!("{}: no ngspice start-up file of the kit", spiceinit.display())));
        }
        Ok(Ngspice { program: program.into(), spiceinit })
    }

    /// Writes `deck` into `folder`, runs it and returns the figures it printed as
    /// `name = number`. `context` names the run in every error.
    pub fn run(&self, folder: &Path, deck: &str, figures: &[&str], context: &str) -> Result<BTreeMap<String, f64>> {
        let fail = |what: String| Error::Design(format!("{context}: {what} (run folder {})", folder.display()));
        let io = |path: &Path, e: std::io::Error| fail(format!("{}: {e}", path.display()));

        // prepare the folder
        std::fs::create_dir_all(folder).map_err(|e| io(folder, e))?;
        let log_path = folder.join("run.log");
        if log_path.exists() {
            std::fs::remove_file(&log_path).map_err(|e| io(&log_path, e))?;
        }
        let init = folder.join(".spiceinit");
        std::fs::copy(&self.spiceinit, &init).map_err(|e| io(&init, e))?;
        let deck_path = folder.join("deck.cir");
        std::fs::write(&deck_path, deck).map_err(|e| io(&deck_path, e))?;

        // run one process on one thread
        let output = Command::new(&self.program)
            .arg("-b")
            .arg("deck.cir")
            .current_dir(folder)
            .env("PDK", "ihp-sg13g2")
            .env("OMP_NUM_THREADS", "1")
            .output()
            .map_err(|e| fail(format!("cannot start {}: {e}", self.program.display())))?;
        let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
        log.push_str(&String::from_utf8_lossy(&output.stderr));
        std::fs::write(&log_path, &log).map_err(|e| io(&log_path, e))?;

        if !output.status.success() {
            let code = output.status.code().map_or("a signal".to_string(), |c| c.to_string());
            return Err(fail(format!("ngspice exited with {code}")));
        }
        read_figures(&log, figures).map_err(fail)
    }
}

/// Reads `name = number` lines for every expected figure. Each must appear exactly once;
/// an empty log, a fault line or a line of a figure that does not parse is an error.
pub fn read_figures(log: &str, figures: &[&str]) -> std::result::Result<BTreeMap<String, f64>, String> {
    if log.trim().is_empty() {
        return Err("ngspice printed nothing".into());
    }
    let mut found = BTreeMap::new();
    for line in log.lines() {
        let lower = line.trim().to_ascii_lowercase();
        if let Some(fault) = FAULTS.iter().find(|f| is_fault(&lower, f)) {
            return Err(format!("ngspice reported {fault}: '{}'", line.trim()));
        }
        if lower.ends_with("failed!") {
            return Err(format!("a measurement failed: '{}'", line.trim()));
        }
        let Some(name) = figures.iter().find(|f| starts_with_word(line.trim(), f)) else { continue };
        let rest = line.trim()[name.len()..].trim_start();
        let value = rest
            .strip_prefix('=')
            .map(str::trim)
            .filter(|v| !v.is_empty() && !v.contains(char::is_whitespace))
            .and_then(|v| v.parse::<f64>().ok())
            .filter(|v| v.is_finite())
            .ok_or_else(|| format!("garbled figure line '{}'", line.trim()))?;
        if found.insert(name.to_string(), value).is_some() {
            return Err(format!("figure {name} is printed twice"));
        }
    }
    if let Some(missing) = figures.iter().find(|f| !found.contains_key(**f)) {
        return Err(format!("figure {missing} is missing"));
    }
    Ok(found)
}

fn starts_with_word(line: &str, word: &str) -> bool {
    line.strip_prefix(word)
        .is_some_and(|rest| rest.chars().next().map_or(true, |c| !(c.is_ascii_alphanumeric() || c == '_')))
}

/// A fault word at the start of a line, or one of the longer phrases anywhere in it.
fn is_fault(lower: &str, fault: &str) -> bool {
    if fault.contains(' ') {
        lower.contains(fault)
    } else {
        starts_with_word(lower, fault) || lower.starts_with(&format!("{fault}:"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_each_figure_once() {
        let log = "Circuit: x\nxing                =  1.438e+00\nvt_v = 1.438415000e+00\nstep_mv = -0.25\n";
        let figures = read_figures(log, &["vt_v", "step_mv"]).unwrap();
        assert_eq!(figures["vt_v"], 1.438415);
        assert_eq!(figures["step_mv"], -0.25);
    }

    #[test]
    fn refuses_bad_logs() {
        let cases = [
            ("", "printed nothing"),
            ("  \n", "printed nothing"),
            ("vt_v = 1.2\n", "step_mv is missing"),
            ("vt_v = 1.2\nvt_v = 1.3\nstep_mv = 1\n", "printed twice"),
            ("vt_v = 1.2x\nstep_mv = 1\n", "garbled"),
            ("vt_v = \nstep_mv = 1\n", "garbled"),
            ("vt_v 1.2\nstep_mv = 1\n", "garbled"),
            ("vt_v = nan\nstep_mv = 1\n", "garbled"),
            ("vt_v = 1.2 3.4\nstep_mv = 1\n", "garbled"),
            ("Error: no such vector fine\nvt_v = 1.2\nstep_mv = 1\n", "reported error"),
            ("doAnalyses: TRAN:  Timestep too small\nvt_v = 1.2\nstep_mv = 1\n", "timestep too small"),
            (" meas dc xing when v(t)=1.65 rise=1 failed!\nvt_v = 1.2\nstep_mv = 1\n", "measurement failed"),
        ];
        for (log, expected) in cases {
            let error = read_figures(log, &["vt_v", "step_mv"]).unwrap_err();
            assert!(error.contains(expected), "{log:?}: {error}");
        }
    }

    #[test]
    fn a_longer_name_is_not_the_figure() {
        let log = "vt_v_coarse = 1.0\nvt_v = 1.2\n";
        assert_eq!(read_figures(log, &["vt_v"]).unwrap()["vt_v"], 1.2);
    }
}
