// Every catalogue cell against the kit's KLayout LVS deck

use std::path::PathBuf;
use std::sync::Mutex;

use ketiq::catalogue;
use ketiq::emit::{gds, spice};
use ketiq::klvs::run_lvs;

const WORKERS: usize = 2;

fn run_dir(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("klvs-primitives").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn check(name: &str) -> Result<String, String> {
    let cell = catalogue::build(name).map_err(|e| e.to_string())?;
    let dir = run_dir(name);
    let layout = dir.join(format!("{name}.gds"));
    let netlist = dir.join(format!("{name}.cdl"));
    gds::write(&cell, &layout).map_err(|e| e.to_string())?;
    std::fs::write(&netlist, spice::netlist_as(&cell, spice::Form::Lvs)).map_err(|e| e.to_string())?;
    let verdict = run_lvs(&layout, &netlist, name, &dir.join("lvs")).map_err(|e| e.to_string())?;
    Ok(format!("{name}: match in {:.1} s", verdict.elapsed.as_secs_f64()))
}

#[test]
fn every_catalogue_cell_matches_in_the_kit_deck() {
    let queue = Mutex::new(catalogue::names());
    let failures = Mutex::new(Vec::new());

    // Two kit runs at a time, each keeps one core busy.
    std::thread::scope(|scope| {
        for _ in 0..WORKERS {
            scope.spawn(|| loop {
                let Some(name) = queue.lock().unwrap().pop() else { break };
                eprintln!("klvs: {name} ...");
                match check(&name) {
                    Ok(line) => eprintln!("klvs: {line}"),
                    Err(e) => {
                        eprintln!("klvs: {name} FAILED: {e}");
                        failures.lock().unwrap().push(format!("{name}: {e}"));
                    }
                }
            });
        }
    });
    let failures = failures.into_inner().unwrap();
    assert!(failures.is_empty(), "cells that do not match:\n{}", failures.join("\n"));
}
