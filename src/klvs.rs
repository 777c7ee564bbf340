// KLayout LVS runner

use std::error::Error;
use std::fmt;
use std::fs::{self, File};
use std::io;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, ExitStatus, Stdio};
use std::thread;
use std::time::{Duration, Instant};

/// Deck script below `$PDK_ROOT`.
pub const DECK_IN_KIT: &str = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py";

/// Default wall-clock guard. A tiny cell takes about 3 s.
pub const DEFAULT_TIME_LIMIT: Duration = Duration::from_secs(600);

const MATCH_LINE: &str = "INFO : Congratulations! Netlists match.";
const MISMATCH_LINE: &str = "ERROR : Netlists don't match";
const CONSOLE_FILE: &str = "run_lvs.out";
const POLL_INTERVAL: Duration = Duration::from_millis(50);

/// Outcome of one comparison, as written in the deck log.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Comparison {
    Match,
    Mismatch,
}

/// Why a log gives no usable verdict.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum LogFault {
    NoVerdict,
    SeveralVerdicts,
}

/// Reads the verdict of one deck log.
///
/// Exactly one verdict line must be present. The deck appends to an existing
/// log, so a second verdict means output from another run and is refused.
pub fn verdict_from_log(text: &str) -> Result<Comparison, LogFault> {
    let mut found = None;
    for line in text.lines() {
        let line = line.trim_end();
        let verdict = if line.ends_with(MATCH_LINE) {
            Comparison::Match
        } else if line.ends_with(MISMATCH_LINE) {
            Comparison::Mismatch
        } else {
            continue;
        };
        if found.is_some() {
            return Err(LogFault::SeveralVerdicts);
        }
        found = Some(verdict);
    }
    found.ok_or(LogFault::NoVerdict)
}

/// Interpreter, deck and time guard for a run.
#[derive(Debug, Clone)]
pub struct LvsOptions {
    /// Python with the `klayout` module (`$PYTHON_EXE`).
    pub python: PathBuf,
    /// The kit's `run_lvs.py`.
    pub deck: PathBuf,
    /// A run that reaches this limit is killed and fails.
    pub time_limit: Duration,
}

impl LvsOptions {
    /// Takes the kit from `$PDK_ROOT` and the interpreter from `$PYTHON_EXE`.
    pub fn from_env() -> Result<Self, KlvsError> {
        let pdk_root = setting("PDK_ROOT")?;
        let python = setting("PYTHON_EXE")?;
        Self::for_kit(Path::new(&pdk_root), python)
    }

    /// Uses the deck of the kit installed below `pdk_root`.
    pub fn for_kit(pdk_root: &Path, python: impl Into<PathBuf>) -> Result<Self, KlvsError> {
        let deck = pdk_root.join(DECK_IN_KIT);
        if !deck.is_file() {
            return Err(KlvsError::MissingDeck { path: deck });
        }
        Ok(Self {
            python: python.into(),
            deck,
            time_limit: DEFAULT_TIME_LIMIT,
        })
    }
}

fn setting(name: &'static str) -> Result<String, KlvsError> {
    match std::env::var(name) {
        Ok(value) if !value.trim().is_empty() => Ok(value),
        _ => Err(KlvsError::MissingSetting { name }),
    }
}

/// A run whose layout matches its netlist.
#[derive(Debug, Clone)]
pub struct LvsVerdict {
    pub cell: String,
    /// Deck log holding the verdict line.
    pub log: PathBuf,
    /// Cross-reference database for the KLayout netlist browser.
    pub lvsdb: PathBuf,
    pub extracted: PathBuf,
    /// Combined stdout and stderr of the deck.
    pub console: PathBuf,
    pub elapsed: Duration,
}

#[derive(Debug)]
pub enum KlvsError {
    MissingSetting {
        name: &'static str,
    },
    MissingDeck {
        path: PathBuf,
    },
    MissingInput {
        what: &'static str,
        path: PathBuf,
    },
    UnsafeArgument {
        what: &'static str,
        text: String,
    },
    RunFolder {
        path: PathBuf,
        source: io::Error,
    },
    Launch {
        program: PathBuf,
        source: io::Error,
    },
    TimedOut {
        limit: Duration,
        console: PathBuf,
        log: PathBuf,
    },
    ToolFailed {
        status: String,
        first_error: Option<String>,
        console: PathBuf,
        log: PathBuf,
    },
    UnreadableLog {
        log: PathBuf,
        source: io::Error,
    },
    NoVerdict {
        log: PathBuf,
    },
    SeveralVerdicts {
        log: PathBuf,
    },
    Mismatch {
        cell: String,
        log: PathBuf,
        lvsdb: PathBuf,
    },
}

impl fmt::Display for KlvsError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        use KlvsError::*;
        match self {
            MissingSetting { name } => write!(f, "LVS setup: environment variable {name} is not set"),
            MissingDeck { path } => write!(f, "LVS setup: deck {} not found", path.display()),
            MissingInput { what, path } => write!(f, "LVS input: {what} {} not found", path.display()),
            UnsafeArgument { what, text } => write!(
                f,
                "LVS input: {what} {text:?} holds characters the deck's shell command line cannot carry"
            ),
            RunFolder { path, source } => write!(f, "LVS run folder {}: {source}", path.display()),
            Launch { program, source } => write!(f, "LVS launch of {} failed: {source}", program.display()),
            TimedOut { limit, console, log } => write!(
                f,
                "LVS killed after {} s without finishing (console {}, log {})",
                limit.as_secs_f64(),
                console.display(),
                log.display()
            ),
            ToolFailed { status, first_error, console, log } => {
                write!(f, "LVS deck failed with {status}")?;
                if let Some(line) = first_error {
                    write!(f, ": {line}")?;
                }
                write!(f, " (console {}, log {})", console.display(), log.display())
            }
            UnreadableLog { log, source } => write!(f, "LVS log {} unreadable: {source}", log.display()),
            NoVerdict { log } => write!(f, "LVS log {} holds no verdict line", log.display()),
            SeveralVerdicts { log } => write!(
                f,
                "LVS log {} holds more than one verdict line, so it mixes runs",
                log.display()
            ),
            Mismatch { cell, log, lvsdb } => write!(
                f,
                "LVS mismatch in cell {cell} (log {}, cross-reference {})",
                log.display(),
                lvsdb.display()
            ),
        }
    }
}

impl KlvsError {
    /// Deck log the error names, if the deck was started.
    pub fn log(&self) -> Option<&Path> {
        use KlvsError::*;
        match self {
            TimedOut { log, .. }
            | ToolFailed { log, .. }
            | UnreadableLog { log, .. }
            | NoVerdict { log }
            | SeveralVerdicts { log }
            | Mismatch { log, .. } => Some(log),
            _ => None,
        }
    }
}

impl Error for KlvsError {
    fn source(&self) -> Option<&(dyn Error + 'static)> {
        match self {
            KlvsError::RunFolder { source, .. }
            | KlvsError::Launch { source, .. }
            | KlvsError::UnreadableLog { source, .. } => Some(source),
            _ => None,
        }
    }
}

/// Runs the kit deck in deep mode with the kit from the environment.
pub fn run_lvs(
    gds: &Path,
    netlist: &Path,
    topcell: &str,
    run_dir: &Path,
) -> Result<LvsVerdict, KlvsError> {
    run_lvs_with(&LvsOptions::from_env()?, gds, netlist, topcell, run_dir)
}

/// Runs the deck of `options` on one cell in its own run folder.
///
/// The run folder must not be shared with a concurrent run. Earlier outputs
/// of the same layout in it are removed first.
pub fn run_lvs_with(
    options: &LvsOptions,
    gds: &Path,
    netlist: &Path,
    topcell: &str,
    run_dir: &Path,
) -> Result<LvsVerdict, KlvsError> {
    let gds = existing_file("layout", gds)?;
    let netlist = existing_file("netlist", netlist)?;
    fs::create_dir_all(run_dir).map_err(|source| KlvsError::RunFolder {
        path: run_dir.to_path_buf(),
        source,
    })?;
    let run_dir = fs::canonicalize(run_dir).map_err(|source| KlvsError::RunFolder {
        path: run_dir.to_path_buf(),
        source,
    })?;

    // Refuse text the deck would break up
    // The deck joins its KLayout command into one shell string without quoting.
    shell_safe("layout path", &gds.to_string_lossy())?;
    shell_safe("netlist path", &netlist.to_string_lossy())?;
    shell_safe("run folder", &run_dir.to_string_lossy())?;
    shell_safe("top cell", topcell)?;

    // Name the outputs as the deck does
    let stem = layout_stem(&gds).ok_or_else(|| KlvsError::UnsafeArgument {
        what: "layout file name",
        text: gds.to_string_lossy().into_owned(),
    })?;
    let log = run_dir.join(format!("{stem}.log"));
    let lvsdb = run_dir.join(format!("{stem}.lvsdb"));
    let extracted = run_dir.join(format!("{stem}_extracted.cir"));
    let console = run_dir.join(CONSOLE_FILE);

    // Clear outputs of an earlier run
    for stale in [&log, &lvsdb, &extracted, &console] {
        match fs::remove_file(stale) {
            Ok(()) => {}
            Err(error) if error.kind() == io::ErrorKind::NotFound => {}
            Err(source) => {
                return Err(KlvsError::RunFolder {
                    path: stale.clone(),
                    source,
                })
            }
        }
    }

    // Launch the deck
    let started = Instant::now();
    let output = File::create(&console).map_err(|source| KlvsError::RunFolder {
        path: console.clone(),
        source,
    })?;
    let errors = output.try_clone().map_err(|source| KlvsError::RunFolder {
        path: console.clone(),
        source,
    })?;
    let mut command = Command::new(&options.python);
    command
        .arg(&options.deck)
        .arg(format!("--layout={}", gds.display()))
        .arg(format!("--netlist={}", netlist.display()))
        .arg(format!("--topcell={topcell}"))
        .arg(format!("--run_dir={}", run_dir.display()))
        .arg("--run_mode=deep")
        .current_dir(&run_dir)
        .stdin(Stdio::null())
        .stdout(output)
        .stderr(errors);
    own_process_group(&mut command);
    let mut child = command.spawn().map_err(|source| KlvsError::Launch {
        program: options.python.clone(),
        source,
    })?;

    // Wait under the time guard
    let status = loop {
        match child.try_wait() {
            Ok(Some(status)) => break status,
            Ok(None) => {}
            Err(source) => {
                stop(&mut child);
                return Err(KlvsError::Launch {
                    program: options.python.clone(),
                    source,
                });
            }
        }
        if started.elapsed() >= options.time_limit {
            stop(&mut child);
            return Err(KlvsError::TimedOut {
                limit: options.time_limit,
                console,
                log,
            });
        }
        thread::sleep(POLL_INTERVAL);
    };
    let elapsed = started.elapsed();

    // Check exit status
    if !status.success() {
        return Err(KlvsError::ToolFailed {
            status: describe(status),
            first_error: first_error_line(&console),
            console,
            log,
        });
    }

    // Read the verdict
    let text = fs::read_to_string(&log).map_err(|source| KlvsError::UnreadableLog {
        log: log.clone(),
        source,
    })?;
    match verdict_from_log(&text) {
        Ok(Comparison::Match) => Ok(LvsVerdict {
            cell: topcell.to_string(),
            log,
            lvsdb,
            extracted,
            console,
            elapsed,
        }),
        Ok(Comparison::Mismatch) => Err(KlvsError::Mismatch {
            cell: topcell.to_string(),
            log,
            lvsdb,
        }),
        Err(LogFault::NoVerdict) => Err(KlvsError::NoVerdict { log }),
        Err(LogFault::SeveralVerdicts) => Err(KlvsError::SeveralVerdicts { log }),
    }
}

/// Log the deck writes for `gds` in `run_dir`.
pub fn log_path(gds: &Path, run_dir: &Path) -> Option<PathBuf> {
    layout_stem(gds).map(|stem| run_dir.join(format!("{stem}.log")))
}

fn existing_file(what: &'static str, path: &Path) -> Result<PathBuf, KlvsError> {
    let missing = || KlvsError::MissingInput {
        what,
        path: path.to_path_buf(),
    };
    let full = fs::canonicalize(path).map_err(|_| missing())?;
    if full.is_file() {
        Ok(full)
    } else {
        Err(missing())
    }
}

fn shell_safe(what: &'static str, text: &str) -> Result<(), KlvsError> {
    let allowed = |c: char| c.is_ascii_alphanumeric() || "_-./+,:=@%".contains(c);
    if !text.is_empty() && text.chars().all(allowed) {
        Ok(())
    } else {
        Err(KlvsError::UnsafeArgument {
            what,
            text: text.to_string(),
        })
    }
}

/// File name up to its first dot, which the deck uses to name its outputs.
fn layout_stem(gds: &Path) -> Option<String> {
    let name = gds.file_name()?.to_str()?;
    let stem = name.split('.').next()?;
    (!stem.is_empty()).then(|| stem.to_string())
}

fn first_error_line(console: &Path) -> Option<String> {
    let bytes = fs::read(console).ok()?;
    String::from_utf8_lossy(&bytes)
        .lines()
        .find(|line| line.contains("ERROR"))
        .map(|line| line.trim().to_string())
}

fn describe(status: ExitStatus) -> String {
    if let Some(code) = status.code() {
        return format!("exit code {code}");
    }
    #[cfg(unix)]
    {
        use std::os::unix::process::ExitStatusExt;
        if let Some(signal) = status.signal() {
            return format!("signal {signal}");
        }
    }
    "an unknown status".to_string()
}

// The deck starts KLayout through a shell, so the whole process group is
// killed on a time-out to leave no orphaned KLayout behind.
#[cfg(unix)]
fn own_process_group(command: &mut Command) {
    use std::os::unix::process::CommandExt;
    command.process_group(0);
}

#[cfg(not(unix))]
fn own_process_group(_command: &mut Command) {}

#[cfg(unix)]
fn stop(child: &mut Child) {
    extern "C" {
        fn kill(pid: i32, signal: i32) -> i32;
    }
    const SIGKILL: i32 = 9;
    if let Ok(group) = i32::try_from(child.id()) {
        // Safety: plain system call on the group this runner created.
        unsafe {
            kill(-group, SIGKILL);
        }
    }
    let _ = child.kill();
    let _ = child.wait();
}

#[cfg(not(unix))]
fn stop(child: &mut Child) {
    let _ = child.kill();
    let _ = child.wait();
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOG_MATCH: &str = include_str!("../tests/fixtures/klvs/log_match.txt");
    const LOG_MISMATCH: &str = include_str!("../tests/fixtures/klvs/log_mismatch.txt");
    const LOG_NO_VERDICT: &str = include_str!("../tests/fixtures/klvs/log_no_verdict.txt");

    #[test]
    fn kit_logs_give_their_verdict() {
        eprintln!("parse kit logs of a match, a mismatch and a crash");
        assert_eq!(verdict_from_log(LOG_MATCH), Ok(Comparison::Match));
        assert_eq!(verdict_from_log(LOG_MISMATCH), Ok(Comparison::Mismatch));
        assert_eq!(verdict_from_log(LOG_NO_VERDICT), Err(LogFault::NoVerdict));
    }

    #[test]
    fn empty_or_garbled_log_has_no_verdict() {
        eprintln!("parse empty and garbled logs");
        assert_eq!(verdict_from_log(""), Err(LogFault::NoVerdict));
        assert_eq!(
            verdict_from_log("\u{fffd}\u{fffd} }{ 0x00\n\n"),
            Err(LogFault::NoVerdict)
        );
    }

    #[test]
    fn verdict_text_inside_a_line_is_ignored() {
        eprintln!("parse a path that quotes the verdict text");
        let text = "2026-01-01: Netlist file: run/INFO : Congratulations! Netlists match..cir\n";
        assert_eq!(verdict_from_log(text), Err(LogFault::NoVerdict));
    }

    #[test]
    fn trailing_carriage_return_is_accepted() {
        eprintln!("parse a verdict line with CRLF ending");
        let text = "x : INFO : Congratulations! Netlists match.\r\n";
        assert_eq!(verdict_from_log(text), Ok(Comparison::Match));
    }

    #[test]
    fn two_verdicts_fail_in_both_orders() {
        eprintln!("parse logs holding a match and a mismatch, both orders");
        let match_first = format!("{LOG_MATCH}{LOG_MISMATCH}");
        let mismatch_first = format!("{LOG_MISMATCH}{LOG_MATCH}");
        assert_eq!(
            verdict_from_log(&match_first),
            Err(LogFault::SeveralVerdicts)
        );
        assert_eq!(
            verdict_from_log(&mismatch_first),
            Err(LogFault::SeveralVerdicts)
        );

        eprintln!("parse a log appended by two matching runs");
        let appended = format!("{LOG_MATCH}{LOG_MATCH}");
        assert_eq!(verdict_from_log(&appended), Err(LogFault::SeveralVerdicts));
    }

    #[test]
    fn layout_stem_stops_at_first_dot() {
        eprintln!("derive log names from layout names");
        assert_eq!(
            layout_stem(Path::new("run/hvn1.gds")).as_deref(),
            Some("hvn1")
        );
        assert_eq!(
            layout_stem(Path::new("hvn1.v2.gds")).as_deref(),
            Some("hvn1")
        );
        assert_eq!(layout_stem(Path::new("run/.gds")), None);
    }

    #[test]
    fn log_is_named_before_the_run() {
        eprintln!("name the log of a layout and the errors that carry it");
        let log = log_path(Path::new("build/views/tiq_bank.gds"), Path::new("build/klvs"));
        assert_eq!(log, Some(PathBuf::from("build/klvs/tiq_bank.log")));
        assert_eq!(log_path(Path::new(".gds"), Path::new("build/klvs")), None);
        let missing = KlvsError::MissingInput {
            what: "layout",
            path: PathBuf::from("absent.gds"),
        };
        assert!(missing.log().is_none());
        let mismatch = KlvsError::Mismatch {
            cell: "hvn1".to_string(),
            log: PathBuf::from("build/klvs/hvn1.log"),
            lvsdb: PathBuf::from("build/klvs/hvn1.lvsdb"),
        };
        assert_eq!(mismatch.log(), Some(Path::new("build/klvs/hvn1.log")));
    }

    #[test]
    fn shell_characters_are_refused() {
        eprintln!("check argument characters");
        assert!(shell_safe("top cell", "hvn1").is_ok());
        assert!(shell_safe("layout path", "build/klvs/hv-n_1.gds").is_ok());
        for text in ["", "two words", "a;b", "a$b", "a'b", "a\"b", "a|b", "a*b"] {
            assert!(shell_safe("top cell", text).is_err(), "accepted {text:?}");
        }
    }

    #[test]
    fn missing_kit_is_reported() {
        eprintln!("look up the deck of kit nokit");
        let error = LvsOptions::for_kit(Path::new("nokit"), "python3").unwrap_err();
        assert!(matches!(error, KlvsError::MissingDeck { .. }), "{error}");
        assert!(error.to_string().contains("nokit"), "{error}");
    }

    #[test]
    fn error_messages_name_the_log() {
        eprintln!("format errors");
        let log = PathBuf::from("build/klvs/hvn1.log");
        let error = KlvsError::NoVerdict { log: log.clone() };
        assert!(error.to_string().contains("build/klvs/hvn1.log"));
        let error = KlvsError::TimedOut {
            limit: Duration::from_secs(2),
            console: PathBuf::from("build/klvs/run_lvs.out"),
            log,
        };
        let text = error.to_string();
        assert!(text.contains("2 s") && text.contains("hvn1.log"), "{text}");
    }
}
