//! ketiq command

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::sync::Arc;

use ketiq::cell::Cell;
use ketiq::emit::{gds, lef, spice};
use ketiq::prim::row::Row;
use ketiq::prim::{Inverter, Mos};
use ketiq::tech::sg13g2::Flavour;
use ketiq::units::Nm;
use ketiq::{catalogue, Error, Result};

const USAGE: &str = "\
usage:
  ketiq list                                   names the catalogue's cells
  ketiq gen [--out DIR] [CELL ...]             writes CELL.spice, .cdl, .gds and .lef (every cell when none is named)
  ketiq gen mos --flavour F --w W --l L [--fingers N] [--name NAME] [--out DIR]   (with its body tie)
  ketiq gen inverter --wn W --ln L [--fn N] --wp W --lp L [--fp N] --name NAME [--out DIR]
sizes take a unit (2.2u, 450n) or are nanometres; flavours are sg13_hv_nmos and sg13_hv_pmos";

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
        .map_err(|_| Error::rule(param, "size", format!("'{text}' is not a size")))?;
    let nm = value * scale;
    if !nm.is_finite() || (nm - nm.round()).abs() > 1e-6 {
        return Err(Error::rule(param, "grid", format!("'{text}' is not a whole number of nanometres")));
    }
    Ok(nm.round() as Nm)
}

struct Options {
    out: PathBuf,
    values: Vec<(String, String)>,
    names: Vec<String>,
}

fn parse_options(args: &[String]) -> Result<Options> {
    let mut out = PathBuf::from("build/views");
    let mut values = Vec::new();
    let mut names = Vec::new();
    let mut out_given = false;
    let mut i = 0;
    while i < args.len() {
        let arg = &args[i];
        if let Some(key) = arg.strip_prefix("--") {
            let value = args
                .get(i + 1)
                .filter(|v| !v.starts_with("--"))
                .ok_or_else(|| Error::Design(format!("option --{key} needs a value\n{USAGE}")))?;
            if values.iter().any(|(k, _)| k == key) || (key == "out" && out_given) {
                return Err(Error::Design(format!("option --{key} is given twice")));
            }
            if key == "out" {
                out_given = true;
                out = PathBuf::from(value);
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

    fn fingers(&self, key: &str) -> Result<u32> {
        match self.get(key) {
            None => Ok(1),
            Some(text) => text
                .parse()
                .map_err(|_| Error::rule(key, "fingers >= 1", format!("'{text}' is not a finger count"))),
        }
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

fn write_views(cell: Arc<Cell>, out: &Path) -> Result<()> {
    // Every view is made before the first file is written, so a refused cell leaves nothing.
    cell.check()?;
    let mut layout = Vec::new();
    gds::library(&cell)?
        .write(&mut layout)
        .map_err(|e| Error::Io(format!("cannot write the GDS of {}: {e:?}", cell.name)))?;
    let views = [
        ("spice", spice::netlist(&cell).into_bytes()),
        ("cdl", spice::netlist_as(&cell, spice::Form::Lvs).into_bytes()),
        ("gds", layout),
        ("lef", lef::text(&cell)?.into_bytes()),
    ];
    std::fs::create_dir_all(out)?;
    let stem = out.join(&cell.name);
    for (extension, bytes) in views {
        std::fs::write(stem.with_extension(extension), bytes)?;
    }
    println!("ketiq: wrote {}.spice, .cdl, .gds and .lef", stem.display());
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
            let mos = Mos::new(flavour, o.size("w")?, o.size("l")?, o.fingers("fingers")?)?.with_tie();
            let name = o.get("name").map(str::to_string).unwrap_or_else(|| mos.default_name());
            write_views(Arc::new(mos.cell(&name)?), &o.out)
        }
        Some("inverter") => {
            let o = parse_options(&args[1..])?;
            o.only(&["wn", "ln", "fn", "wp", "lp", "fp", "name"])?;
            o.no_words()?;
            let nmos = Mos::new(Flavour::HvNmos, o.size("wn")?, o.size("ln")?, o.fingers("fn")?)
                .map_err(|e| e.within("nmos"))?;
            let pmos = Mos::new(Flavour::HvPmos, o.size("wp")?, o.size("lp")?, o.fingers("fp")?)
                .map_err(|e| e.within("pmos"))?;
            let inverter = Inverter::new(nmos, pmos)?;
            write_views(Arc::new(inverter.cell(o.require("name")?, &Row::default())?), &o.out)
        }
        _ => {
            let o = parse_options(args)?;
            o.only(&[])?;
            let names = if o.names.is_empty() { catalogue::names() } else { o.names.clone() };
            let cells = names.iter().map(|n| catalogue::build(n)).collect::<Result<Vec<_>>>()?;
            for cell in cells {
                write_views(cell, &o.out)?;
            }
            if o.names.is_empty() {
                let include = o.out.join("slice_estimate.inc");
                std::fs::write(&include, ketiq::tiq::slice::mid_slice().estimate_include()?)?;
                println!("ketiq: wrote {}", include.display());
            }
            Ok(())
        }
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("gen") => generate(&args[1..]),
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
    }
}
