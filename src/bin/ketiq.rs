//! ketiq command

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::sync::Arc;
use std::time::Instant;

use ketiq::catalogue::{self, Catalogue};
use ketiq::cell::Cell;
use ketiq::emit::{gds, lef, spice};
use ketiq::prim::mos::{MAX_FINGERS, MAX_SIZE};
use ketiq::prim::row::Row;
use ketiq::prim::{Inverter, Mos};
use ketiq::sim::Ngspice;
use ketiq::tech::sg13g2::Flavour;
use ketiq::tiq::design::{self, DesignPoint, COUNT};
use ketiq::tiq::estimate::{self, SquareLaw};
use ketiq::tiq::sizing::{table_text, SliceSize, Sizer};
use ketiq::units::{fmt_um, Nm};
use ketiq::{Error, Result};

const USAGE: &str = "\
usage:
  ketiq list                                   names the catalogue's cells
  ketiq gen [--out DIR] [--design FILE] [--sizing FILE] [CELL ...]
                                               writes CELL.spice, .cdl, .gds and .lef (every cell when none is
                                               named, together with the bank's schematic tiq_bank.spice and the
                                               benches' includes); tiq_slice<k> and tiq_comp<k> take any k of
                                               the sizing table
  ketiq gen mos --flavour F --w W --l L [--fingers N] [--name NAME] [--out DIR]   (with its body tie)
  ketiq gen inverter --wn W --ln L [--fn N] --wp W --lp L [--fp N] --name NAME [--out DIR]
  ketiq size [--design FILE] [--fit FILE] [--out FILE] [--runs DIR] [--jobs N] [--only K,K,...] [--ngspice PROGRAM]
                                               sizes the comparators with ngspice and writes the sizing table
  ketiq slices [--design FILE] [--sizing FILE] --out FILE
                                               writes one SPICE netlist of every slice of the sizing table
  ketiq klvs --gds FILE --netlist FILE --top CELL --out DIR
                                               compares a layout with its CDL netlist in the kit's KLayout LVS
                                               deck, in run folder DIR ($PDK_ROOT and $PYTHON_EXE), and fails
                                               unless they match
  ketiq --help                                 prints this text
sizes take a unit (2.2u, 450n) or are nanometres; flavours are sg13_hv_nmos and sg13_hv_pmos;
the design point, fit and sizing table are read when the command runs, by default from
data/design_point.toml, data/hv_fit.toml and data/tiq_sizing.csv under the folder it runs in";

const DESIGN: &str = design::COMMITTED_PATH;
const FIT: &str = estimate::FIT_PATH;
const SIZING: &str = catalogue::SIZING_PATH;

/// Largest size the command reads: the widest finger times the most fingers.
const LARGEST: f64 = (MAX_SIZE * MAX_FINGERS as Nm) as f64;

/// Reads a size: `2.2u`, `2.2um`, `450n`, `450nm` or a bare number of nanometres.
fn parse_size(param: &str, text: &str) -> Result<Nm> {
    let t = text.trim().to_ascii_lowercase();
    let (number, scale) = if let Some(v) = t.strip_suffix("um").or_else(|| t.strip_suffix('u')) {
        (v, 1000.0)
    } else if let Some(v) = t.strip_suffix("nm").or_else(|| t.strip_suffix('n')) {
        (v, 1.0)
    } else {
        (t.as_str(), 1.0)
    };
    let value: f64 = number
        .parse()
        .ok()
        .filter(|v: &f64| !v.is_nan())
        .ok_or_else(|| Error::rule(param, "size", format!("'{text}' is not a size")))?;
    let nm = value * scale;
    if !nm.is_finite() || nm.abs() > LARGEST {
        return Err(Error::rule(
            param,
            "library range",
            format!("'{text}' lies beyond the {} um that the library draws", fmt_um(LARGEST as Nm)),
        ));
    }
    if (nm - nm.round()).abs() > 1e-6 {
        return Err(Error::rule(param, "grid", format!("'{text}' is not a whole number of nanometres")));
    }
    Ok(nm.round() as Nm)
}

struct Options {
    out: Option<PathBuf>,
    values: Vec<(String, String)>,
    names: Vec<String>,
}

fn parse_options(args: &[String]) -> Result<Options> {
    let mut out = None;
    let mut values: Vec<(String, String)> = Vec::new();
    let mut names = Vec::new();
    let mut i = 0;
    while i < args.len() {
        let arg = &args[i];
        if let Some(key) = arg.strip_prefix("--") {
            let value = args
                .get(i + 1)
                .filter(|v| !v.starts_with("--"))
                .ok_or_else(|| Error::Design(format!("option --{key} needs a value\n{USAGE}")))?;
            if values.iter().any(|(k, _)| k == key) || (key == "out" && out.is_some()) {
                return Err(Error::Design(format!("option --{key} is given twice")));
            }
            if key == "out" {
                if value.trim().is_empty() {
                    return Err(Error::Design("option --out needs a path, and an empty one was given".into()));
                }
                out = Some(PathBuf::from(value));
            } else {
                values.push((key.to_string(), value.clone()));
            }
            i += 2;
        } else {
            names.push(arg.clone());
            i += 1;
        }
    }
    Ok(Options { out, values, names })
}

impl Options {
    fn get(&self, key: &str) -> Option<&str> {
        self.values.iter().find(|(k, _)| k == key).map(|(_, v)| v.as_str())
    }

    fn require(&self, key: &str) -> Result<&str> {
        self.get(key).ok_or_else(|| Error::Design(format!("option --{key} is required\n{USAGE}")))
    }

    fn size(&self, key: &str) -> Result<Nm> {
        parse_size(key, self.require(key)?)
    }

    fn count(&self, key: &str, default: u32) -> Result<u32> {
        match self.get(key) {
            None => Ok(default),
            Some(text) => text
                .parse()
                .ok()
                .filter(|n| *n >= 1)
                .ok_or_else(|| {
                    let rule = if ["fingers", "fn", "fp"].contains(&key) { "fingers >= 1" } else { "count >= 1" };
                    Error::rule(key, rule, format!("'{text}' is not a count of one or more"))
                }),
        }
    }

    fn out_or(&self, default: &str) -> PathBuf {
        self.out.clone().unwrap_or_else(|| PathBuf::from(default))
    }

    /// The file named by `--key`, else the default under the working folder, which must exist.
    fn input(&self, key: &str, default: &str) -> Result<PathBuf> {
        if let Some(path) = self.get(key) {
            return Ok(PathBuf::from(path));
        }
        if !Path::new(default).exists() {
            return Err(Error::Io(format!(
                "{default} is missing: run ketiq in the repository root or name the file with --{key}"
            )));
        }
        Ok(PathBuf::from(default))
    }

    fn no_words(&self) -> Result<()> {
        match self.names.first() {
            Some(word) => Err(Error::Design(format!("unexpected word '{word}'\n{USAGE}"))),
            None => Ok(()),
        }
    }

    fn only(&self, allowed: &[&str]) -> Result<()> {
        for (key, _) in &self.values {
            if !allowed.contains(&key.as_str()) {
                return Err(Error::Design(format!("unknown option --{key}\n{USAGE}")));
            }
        }
        Ok(())
    }
}

fn io_error(path: &Path, e: impl std::fmt::Display) -> Error {
    Error::Io(format!("{}: {e}", path.display()))
}

/// Writes a set of files into one folder: each goes to a partial file beside its place, and
/// only when every one is written are they renamed into place, so a failure leaves none.
fn write_set(folder: &Path, files: &[(String, Vec<u8>)]) -> Result<()> {
    std::fs::create_dir_all(folder).map_err(|e| io_error(folder, e))?;
    let mut partial: Vec<(PathBuf, PathBuf)> = Vec::new();
    let discard = |partial: &[(PathBuf, PathBuf)]| {
        for (temporary, _) in partial {
            let _ = std::fs::remove_file(temporary);
        }
    };
    for (name, bytes) in files {
        let path = folder.join(name);
        let temporary = folder.join(format!(".{name}.partial"));
        let written = if path.is_dir() {
            Err(io_error(&path, "a folder stands where the file goes"))
        } else {
            std::fs::write(&temporary, bytes).map_err(|e| io_error(&temporary, e))
        };
        if let Err(e) = written {
            discard(&partial);
            return Err(e);
        }
        partial.push((temporary, path));
    }
    for (index, (temporary, path)) in partial.iter().enumerate() {
        if let Err(e) = std::fs::rename(temporary, path) {
            discard(&partial[index..]);
            return Err(io_error(path, e));
        }
    }
    Ok(())
}

/// Writes one file through a partial file beside it.
fn write_file(path: &Path, text: String) -> Result<()> {
    let name = path.file_name().ok_or_else(|| Error::Design(format!("{}: not a file name", path.display())))?;
    let folder = path.parent().filter(|p| !p.as_os_str().is_empty()).unwrap_or(Path::new("."));
    write_set(folder, &[(name.to_string_lossy().into_owned(), text.into_bytes())])
}

/// The four views of a cell, made before anything is written.
fn views(cell: &Arc<Cell>) -> Result<Vec<(String, Vec<u8>)>> {
    cell.check()?;
    let mut layout = Vec::new();
    gds::library(cell)?
        .write(&mut layout)
        .map_err(|e| Error::Io(format!("cannot make the GDS of {}: {e:?}", cell.name)))?;
    Ok(vec![
        (format!("{}.spice", cell.name), spice::netlist(cell).into_bytes()),
        (format!("{}.cdl", cell.name), spice::netlist_as(cell, spice::Form::Lvs).into_bytes()),
        (format!("{}.gds", cell.name), layout),
        (format!("{}.lef", cell.name), lef::text(cell)?.into_bytes()),
    ])
}

fn write_views(cells: &[Arc<Cell>], extra: Vec<(String, Vec<u8>)>, out: &Path) -> Result<()> {
    let mut files = Vec::new();
    for cell in cells {
        files.extend(views(cell)?);
    }
    files.extend(extra);
    write_set(out, &files)?;
    for cell in cells {
        println!("ketiq: wrote {}.spice, .cdl, .gds and .lef", out.join(&cell.name).display());
    }
    Ok(())
}

fn generate(args: &[String]) -> Result<()> {
    let kind = args.first().map(String::as_str);
    match kind {
        Some("mos") => {
            let o = parse_options(&args[1..])?;
            o.only(&["flavour", "w", "l", "fingers", "name"])?;
            o.no_words()?;
            let flavour = Flavour::parse(o.require("flavour")?).map_err(|d| Error::rule("flavour", "kit devices", d))?;
            let mos = Mos::new(flavour, o.size("w")?, o.size("l")?, o.count("fingers", 1)?)?.with_tie();
            let name = o.get("name").map(str::to_string).unwrap_or_else(|| mos.default_name());
            write_views(&[Arc::new(mos.cell(&name)?)], Vec::new(), &o.out_or("build/views"))
        }
        Some("inverter") => {
            let o = parse_options(&args[1..])?;
            o.only(&["wn", "ln", "fn", "wp", "lp", "fp", "name"])?;
            o.no_words()?;
            let nmos = Mos::new(Flavour::HvNmos, o.size("wn")?, o.size("ln")?, o.count("fn", 1)?)
                .map_err(|e| e.within("nmos"))?;
            let pmos = Mos::new(Flavour::HvPmos, o.size("wp")?, o.size("lp")?, o.count("fp", 1)?)
                .map_err(|e| e.within("pmos"))?;
            let inverter = Inverter::new(nmos, pmos)?;
            let cell = inverter.cell(o.require("name")?, &Row::default())?;
            write_views(&[Arc::new(cell)], Vec::new(), &o.out_or("build/views"))
        }
        _ => {
            let o = parse_options(args)?;
            o.only(&["design", "sizing"])?;
            let (design_path, sizing_path) = (o.input("design", DESIGN)?, o.input("sizing", SIZING)?);
            let catalogue = Catalogue::from_files(&design_path, &sizing_path)?;
            let whole = o.names.is_empty();
            let names = if whole { catalogue.names() } else { o.names.clone() };
            let cells = names.iter().map(|n| catalogue.build(n)).collect::<Result<Vec<_>>>()?;
            let extra = if whole {
                let title = format!(
                    "tiq_bank schematic: generated by ketiq gen from {} and {}; do not edit",
                    design_path.display(),
                    sizing_path.display()
                );
                let bank = spice::library(&title, &[catalogue.bank()?], spice::Form::Simulation)?;
                let mut extra = vec![
                    ("slice_targets.inc".to_string(), catalogue.targets_include()?.into_bytes()),
                    ("design.inc".to_string(), catalogue.range_include().into_bytes()),
                    ("tiq_bank.spice".to_string(), bank.into_bytes()),
                ];

                // take the layout's views but its netlist, because the schematic is the bank's netlist
                let spice_name = format!("{}.spice", catalogue::BANK);
                extra.extend(views(&catalogue.bank_layout()?)?.into_iter().filter(|(name, _)| *name != spice_name));
                extra
            } else {
                Vec::new()
            };
            let out = o.out_or("build/views");
            write_views(&cells, extra.clone(), &out)?;
            for (name, _) in &extra {
                println!("ketiq: wrote {}", out.join(name).display());
            }
            Ok(())
        }
    }
}

/// Reads `--only 1,32,63`: slices of the bank, each once.
fn slice_list(text: Option<&str>) -> Result<Vec<usize>> {
    let Some(text) = text else { return Ok((1..=COUNT).collect()) };
    let mut ks = Vec::new();
    for word in text.split(',') {
        let k = word
            .trim()
            .parse::<usize>()
            .ok()
            .filter(|k| (1..=COUNT).contains(k))
            .ok_or_else(|| Error::rule("only", "slices", format!("'{word}' is not a slice from 1 to {COUNT}")))?;
        if ks.contains(&k) {
            return Err(Error::rule("only", "slices", format!("slice {k} is listed twice")));
        }
        ks.push(k);
    }
    ks.sort_unstable();
    Ok(ks)
}

fn size(args: &[String]) -> Result<()> {
    let o = parse_options(args)?;
    o.only(&["design", "fit", "runs", "jobs", "only", "ngspice"])?;
    o.no_words()?;
    let design_file = o.input("design", DESIGN)?;
    let fit_file = o.input("fit", FIT)?;
    let (design_path, fit_path) = (design_file.display().to_string(), fit_file.display().to_string());
    let out = o.out_or(SIZING);
    let runs = PathBuf::from(o.get("runs").unwrap_or("build/size"));
    let jobs = o.count("jobs", 2)? as usize;
    let ks = slice_list(o.get("only"))?;

    // read the design point and the fit at its length
    let design = DesignPoint::read(&design_file)?;
    let fit = std::fs::read_to_string(&fit_file).map_err(|e| io_error(&fit_file, e))?;
    let fit_length = SquareLaw::fit_length(&fit).map_err(|e| e.within_file(&fit_path))?;
    if fit_length != design.l_c {
        return Err(Error::Design(format!(
            "{fit_path} is fitted at L = {} um, but the design point's comparators are {} um long",
            fmt_um(fit_length),
            fmt_um(design.l_c)
        )));
    }
    let law = SquareLaw::parse(&fit, design.vdd).map_err(|e| e.within_file(&fit_path))?;
    let ngspice = match o.get("ngspice") {
        Some(program) => {
            let root = std::env::var_os("PDK_ROOT").ok_or_else(|| Error::Design("PDK_ROOT is not set".into()))?;
            Ngspice::new(program, Path::new(&root))?
        }
        None => Ngspice::from_env()?,
    };

    // size the slices
    let started = Instant::now();
    println!("size: {} slices on {jobs} jobs, run folders under {}", ks.len(), runs.display());
    let sizer = Sizer { design: &design, law, ngspice, runs };
    let report = |s: &SliceSize, steps: usize| {
        println!(
            "size: k {:2}: {steps} steps, nmos {} um in {}, pmos {} um in {}, VT {:.6} V, residual {:+.3} mV",
            s.k,
            fmt_um(s.wn),
            s.fingers_n,
            fmt_um(s.wp),
            s.fingers_p,
            s.vt,
            s.residual() * 1e3
        );
    };
    let rows = sizer.size_all(&ks, jobs, &report)?;

    // write the table
    let mut command = format!("ketiq size --design {design_path} --fit {fit_path}");
    if let Some(only) = o.get("only") {
        command.push_str(&format!(" --only {only}"));
    }
    let comments = vec![
        "Comparator sizes of tiq_bank: generated by ketiq size; do not edit".to_string(),
        format!("command: {command}"),
        format!("design point {design_path}: {}", design.summary()),
        format!(
            "fit {fit_path}: vtn {} V, |vtp| {} V, kn {:.6e} A/V2, kp {:.6e} A/V2 per square, at L {} um",
            law.vtn,
            law.vtp,
            law.kn,
            law.kp,
            fmt_um(fit_length)
        ),
        "each slice is simulated whole at tt 27 C; vt_v is where t crosses VDD/2, residual_mv is vt_v minus target_v,"
            .to_string(),
        "and step_mv is the threshold change between the two legal pmos widths that bracket the target".to_string(),
    ];
    write_file(&out, table_text(&rows, &comments))?;
    let worst = rows.iter().max_by(|a, b| a.residual().abs().total_cmp(&b.residual().abs())).unwrap();
    println!(
        "size: {} slices in {:.1} s, worst residual {:+.3} mV at k {} (its half step {:.3} mV); wrote {}",
        rows.len(),
        started.elapsed().as_secs_f64(),
        worst.residual() * 1e3,
        worst.k,
        worst.step * 1e3 / 2.0,
        out.display()
    );
    Ok(())
}

fn slices(args: &[String]) -> Result<()> {
    let o = parse_options(args)?;
    o.only(&["design", "sizing"])?;
    o.no_words()?;
    let out = o.out.clone().ok_or_else(|| Error::Design(format!("option --out is required\n{USAGE}")))?;
    let (design_path, sizing_path) = (o.input("design", DESIGN)?, o.input("sizing", SIZING)?);
    let catalogue = Catalogue::from_files(&design_path, &sizing_path)?;
    let cells = catalogue.sizing.iter().map(|s| catalogue.slice(s.k).map(Arc::new)).collect::<Result<Vec<_>>>()?;
    let title = format!(
        "{} slices of tiq_bank: generated by ketiq slices from {} and {}; do not edit",
        cells.len(),
        design_path.display(),
        sizing_path.display()
    );
    write_file(&out, spice::library(&title, &cells, spice::Form::Simulation)?)?;
    println!("ketiq: wrote {} slices into {}", cells.len(), out.display());
    Ok(())
}

fn kit_lvs(args: &[String]) -> Result<()> {
    use ketiq::klvs::{self, KlvsError};

    let o = parse_options(args)?;
    o.only(&["gds", "netlist", "top"])?;
    o.no_words()?;
    let out = o.out.clone().ok_or_else(|| Error::Design(format!("option --out is required\n{USAGE}")))?;
    let (gds, netlist, top) = (Path::new(o.require("gds")?), Path::new(o.require("netlist")?), o.require("top")?);

    // Run the deck
    let started = Instant::now();
    let result = klvs::run_lvs(gds, netlist, top, &out);
    let seconds = started.elapsed().as_secs_f64();

    // Report the verdict with its log
    match result {
        Ok(verdict) => {
            println!("ketiq: klvs {top}: match after {seconds:.1} s, log {}", verdict.log.display());
            Ok(())
        }
        Err(error) => {
            let verdict = if matches!(error, KlvsError::Mismatch { .. }) { "mismatch" } else { "no verdict" };
            let mut message = format!("klvs {top}: {verdict} after {seconds:.1} s: {error}");
            if error.log().is_none() {
                match klvs::log_path(gds, &out) {
                    Some(log) => message.push_str(&format!(" (log {} not written)", log.display())),
                    None => message.push_str(" (no log, because the layout file name gives the deck none)"),
                }
            }
            Err(Error::Io(message))
        }
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    if args.iter().any(|a| a == "--help" || a == "-h") || args.first().map(String::as_str) == Some("help") {
        println!("{USAGE}");
        return ExitCode::SUCCESS;
    }
    let result = match args.first().map(String::as_str) {
        Some("gen") => generate(&args[1..]),
        Some("size") => size(&args[1..]),
        Some("slices") => slices(&args[1..]),
        Some("klvs") => kit_lvs(&args[1..]),
        Some("list") => {
            catalogue::names().iter().for_each(|n| println!("{n}"));
            Ok(())
        }
        _ => Err(Error::Design(USAGE.to_string())),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("ketiq: {e}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_sizes() {
        assert_eq!(parse_size("w", "2.2u").unwrap(), 2200);
        assert_eq!(parse_size("w", "450n").unwrap(), 450);
        assert_eq!(parse_size("w", "1.5um").unwrap(), 1500);
        assert_eq!(parse_size("w", "700").unwrap(), 700);
        assert!(parse_size("w", "2.2005u").is_err());
        assert!(parse_size("w", "wide").is_err());
        for huge in ["1e20u", "inf", "-inf", "20001u", "1e300"] {
            let error = parse_size("w", huge).unwrap_err().to_string();
            assert!(error.contains("parameter w") && error.contains("library range"), "{huge}: {error}");
        }
        assert!(parse_size("w", "20000u").is_ok());
        assert!(parse_size("w", "nan").unwrap_err().to_string().contains("not a size"));
    }

    #[test]
    fn reads_slice_lists() {
        assert_eq!(slice_list(Some("63,1,32")).unwrap(), [1, 32, 63]);
        assert_eq!(slice_list(None).unwrap().len(), COUNT);
        for bad in ["0", "64", "1,1", "a", "", "1,,2"] {
            assert!(slice_list(Some(bad)).is_err(), "{bad}");
        }
    }
}
