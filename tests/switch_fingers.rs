// Switches of more than one finger

use std::path::PathBuf;
use std::sync::{Arc, Mutex};

use ketiq::catalogue::{self, Catalogue};
use ketiq::cell::Cell;
use ketiq::emit::{gds, spice};
use ketiq::klvs::run_lvs;
use ketiq::prim::row::Row;
use ketiq::prim::{Mos, Switch, SwitchPair};
use ketiq::tech::sg13g2::Flavour;
use ketiq::tiq::design::DesignPoint;
use ketiq::tiq::sizing::parse_table;
use ketiq::{Error, Result};

const WORKERS: usize = 2;

const COMMITTED: &str = include_str!("../data/design_point.toml");
const SIZING: &str = include_str!("../data/tiq_sizing.csv");

fn device(flavour: Flavour, w: i64, l: i64, fingers: u32) -> Mos {
    Mos::new(flavour, w, l, fingers).unwrap()
}

fn gate(wn: i64, wp: i64, l: i64, fingers: u32) -> Switch {
    Switch::Gate { nmos: device(Flavour::HvNmos, wn, l, fingers), pmos: device(Flavour::HvPmos, wp, l, fingers) }
}

fn single(flavour: Flavour, w: i64, l: i64, fingers: u32) -> Switch {
    Switch::Single(device(flavour, w, l, fingers))
}

fn rule_of(result: Result<SwitchPair>) -> (String, String, String) {
    match result {
        Err(Error::Rule { param, rule, detail }) => (param, rule, detail),
        other => panic!("expected a rule error, got {other:?}"),
    }
}

/// The committed design point with S1 in `fingers` fingers of 2 um each.
fn catalogue_with_s1(fingers: u32) -> Catalogue {
    let from = "s1_wn_um = 6.0\ns1_wp_um = 6.0\ns1_fingers = 3";
    assert!(COMMITTED.contains(from), "the committed selector has changed");
    let width = 2 * fingers;
    let text = COMMITTED.replacen(from, &format!("s1_wn_um = {width}.0\ns1_wp_um = {width}.0\ns1_fingers = {fingers}"), 1);
    let design = DesignPoint::parse(&text).unwrap();
    let sizing = parse_table(SIZING, &design).unwrap();
    Catalogue { design, sizing }
}

#[test]
fn wide_switch_fingers_are_refused() {
    let s2 = single(Flavour::HvNmos, 1000, 450, 1);
    let s1 = gate(2000, 2000, 450, 1);

    // 2.08 um per finger fits the row
    assert!(SwitchPair::new(gate(4160, 4160, 450, 2), s2).is_ok());
    assert!(SwitchPair::new(s1, single(Flavour::HvNmos, 6240, 450, 3)).is_ok());

    // 2.085 um per finger does not, on either device of either side
    let cases = [
        (gate(4170, 4160, 450, 2), s2, "a.nmos.w"),
        (gate(4160, 4170, 450, 2), s2, "a.pmos.w"),
        (s1, single(Flavour::HvNmos, 6255, 450, 3), "b.nmos.w"),
        (s1, single(Flavour::HvPmos, 2085, 450, 1), "b.pmos.w"),
    ];
    for (a, b, part) in cases {
        let (param, rule, detail) = rule_of(SwitchPair::new(a, b));
        eprintln!("switch fingers: {param} breaks {rule}: {detail}");
        assert_eq!((param.as_str(), rule.as_str()), (part, "row height"));
        assert!(detail.contains("2.085 um finger"), "{detail}");
    }

    // a row cell refuses the same finger when it is built
    let wide = SwitchPair { a: gate(4170, 4160, 450, 2), b: s2 };
    match wide.cell("wide", &Row::default()) {
        Err(Error::Rule { param, rule, .. }) => assert_eq!((param.as_str(), rule.as_str()), ("a.nmos.w", "row height")),
        other => panic!("expected a rule error, got {other:?}"),
    }
}

#[test]
fn gate_halves_share_their_finger_count() {
    let s2 = single(Flavour::HvNmos, 1000, 450, 1);
    let uneven = |fingers_n: u32, fingers_p: u32| Switch::Gate {
        nmos: device(Flavour::HvNmos, 2000 * fingers_n as i64, 450, fingers_n),
        pmos: device(Flavour::HvPmos, 2000 * fingers_p as i64, 450, fingers_p),
    };
    for (fingers_n, fingers_p) in [(2, 1), (1, 2), (3, 2), (2, 3)] {
        let (param, rule, detail) = rule_of(SwitchPair::new(uneven(fingers_n, fingers_p), s2));
        assert_eq!((param.as_str(), rule.as_str()), ("a.fingers", "shared columns"), "{fingers_n} and {fingers_p}");
        assert!(detail.contains(&format!("{fingers_n} fingers and the pmos's {fingers_p}")), "{detail}");
        let (param, _, _) = rule_of(SwitchPair::new(gate(2000, 2000, 450, 1), uneven(fingers_n, fingers_p)));
        assert_eq!(param, "b.fingers");
    }
}

#[test]
fn fingered_pairs_give_total_widths() {
    for (name, fingers) in catalogue::FINGERED_PAIRS {
        let cell = catalogue::build(name).unwrap();
        let text = spice::netlist(&cell);
        eprintln!("switch fingers: {name}:\n{text}");
        let w = 2 * fingers;
        for line in [
            format!("XM1 common on_a in_a vss sg13_hv_nmos w={w}u l=0.45u ng={fingers}"),
            format!("XM2 common off_a in_a vdd sg13_hv_pmos w={w}u l=0.45u ng={fingers}"),
            "XM3 in_b on_b common vss sg13_hv_nmos w=1u l=0.45u ng=1".to_string(),
        ] {
            assert!(text.lines().any(|l| l == line), "{name} lacks '{line}'");
        }
        assert_eq!(cell.devices.len(), 3);
    }

    // a side of even count starts with its input, so its device runs from common to input
    let s1 = gate(2000, 2000, 450, 1);
    for (fingers, line) in [
        (2, "XM3 common on_b in_b vss sg13_hv_nmos w=2u l=0.45u ng=2"),
        (3, "XM3 in_b on_b common vss sg13_hv_nmos w=3u l=0.45u ng=3"),
    ] {
        let pair = SwitchPair::new(s1, single(Flavour::HvNmos, 1000 * fingers as i64, 450, fingers)).unwrap();
        let cell = Arc::new(pair.cell("s2_fingers", &Row::default()).unwrap());
        let text = spice::netlist(&cell);
        assert!(text.lines().any(|l| l == line), "S2 of {fingers} fingers lacks '{line}':\n{text}");
    }
}

#[test]
fn selector_grows_by_one_column_pitch_a_finger() {
    // each finger adds a gate of 0.45 um and an inner diffusion of 0.38 um
    let mut widths = Vec::new();
    for (fingers, expected) in [(1, 4210), (2, 5040), (3, 5870)] {
        let selector = catalogue_with_s1(fingers).build("tiq_selector").unwrap();
        let width = selector.bbox().width();
        eprintln!("switch fingers: tiq_selector with S1 in {fingers} fingers of 2 um is {width} nm wide");
        assert_eq!(width, expected, "S1 in {fingers} fingers");
        widths.push(width);
    }
    // the committed point draws S1 in three fingers
    assert_eq!(widths[2], catalogue::build("tiq_selector").unwrap().bbox().width());
}

fn check(label: &str, cell: &Arc<Cell>) -> std::result::Result<String, String> {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("switch-fingers").join(label);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).map_err(|e| e.to_string())?;
    let layout = dir.join(format!("{}.gds", cell.name));
    let netlist = dir.join(format!("{}.cdl", cell.name));
    gds::write(cell, &layout).map_err(|e| e.to_string())?;
    std::fs::write(&netlist, spice::netlist_as(cell, spice::Form::Lvs)).map_err(|e| e.to_string())?;
    let verdict = run_lvs(&layout, &netlist, &cell.name, &dir.join("lvs")).map_err(|e| e.to_string())?;
    Ok(format!("{label}: match in {:.1} s", verdict.elapsed.as_secs_f64()))
}

#[test]
fn fingered_switches_match_in_the_kit_deck() {
    let row = Row::default();
    let pairs = [
        ("s2_f2", gate(2000, 2000, 450, 1), single(Flavour::HvNmos, 2000, 450, 2)),
        ("s1_f2_s2_f3", gate(4000, 3000, 450, 2), single(Flavour::HvNmos, 3000, 450, 3)),
        ("gates_f2_f2", gate(4000, 4000, 450, 2), gate(1600, 2400, 600, 2)),
        ("gates_f3_f4", gate(6000, 3000, 450, 3), gate(4000, 6000, 600, 4)),
        ("pmos_f2_nmos_f1", single(Flavour::HvPmos, 4000, 450, 2), single(Flavour::HvNmos, 1000, 450, 1)),
    ];
    let mut cells: Vec<(String, Arc<Cell>)> = pairs
        .into_iter()
        .map(|(label, a, b)| (label.to_string(), Arc::new(SwitchPair::new(a, b).unwrap().cell(label, &row).unwrap())))
        .collect();
    for fingers in [2, 3] {
        let slice = catalogue_with_s1(fingers).slice(32).unwrap();
        cells.push((format!("slice32_s1_f{fingers}"), Arc::new(slice)));
    }

    // Two kit runs at a time, each keeps one core busy.
    let queue = Mutex::new(cells);
    let failures = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..WORKERS {
            scope.spawn(|| loop {
                let Some((label, cell)) = queue.lock().unwrap().pop() else { break };
                eprintln!("switch fingers: {label} ...");
                match check(&label, &cell) {
                    Ok(line) => eprintln!("switch fingers: {line}"),
                    Err(e) => {
                        eprintln!("switch fingers: {label} FAILED: {e}");
                        failures.lock().unwrap().push(format!("{label}: {e}"));
                    }
                }
            });
        }
    });
    let failures = failures.into_inner().unwrap();
    assert!(failures.is_empty(), "cells that do not match:\n{}", failures.join("\n"));
}
