// ketiq command line

use std::path::{Path, PathBuf};
use std::process::Command;

const VIEWS: [&str; 4] = ["spice", "cdl", "gds", "lef"];

struct Run {
    code: Option<i32>,
    stdout: String,
    stderr: String,
    dir: PathBuf,
}

impl Run {
    /// Every file and folder the run left in its case folder, relative to it.
    fn written(&self) -> Vec<String> {
        fn walk(root: &Path, dir: &Path, out: &mut Vec<String>) {
            for entry in std::fs::read_dir(dir).unwrap() {
                let path = entry.unwrap().path();
                out.push(path.strip_prefix(root).unwrap().display().to_string());
                if path.is_dir() {
                    walk(root, &path, out);
                }
            }
        }
        let mut out = Vec::new();
        walk(&self.dir, &self.dir, &mut out);
        out.sort();
        out
    }
}

/// Runs ketiq in a fresh, empty case folder; `--out views` lands inside it.
fn run(case: &str, args: &[&str]) -> Run {
    run_after(case, |_| {}, args)
}

/// Runs ketiq in a fresh case folder after `setup` has put its files there.
fn run_after(case: &str, setup: impl FnOnce(&Path), args: &[&str]) -> Run {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("cli").join(case);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    setup(&dir);
    let output = Command::new(env!("CARGO_BIN_EXE_ketiq"))
        .args(args)
        .current_dir(&dir)
        .output()
        .unwrap_or_else(|e| panic!("{case}: cannot start ketiq: {e}"));
    Run {
        code: output.status.code(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
        dir,
    }
}

fn mos(extra: &[&'static str]) -> Vec<&'static str> {
    let mut args = vec!["gen", "mos", "--out", "views"];
    let defaults = [("--flavour", "sg13_hv_nmos"), ("--w", "2u"), ("--l", "1u")];
    for (key, value) in defaults {
        if !extra.contains(&key) {
            args.extend([key, value]);
        }
    }
    args.extend(extra);
    args
}

fn inverter(extra: &[&'static str]) -> Vec<&'static str> {
    let mut args = vec!["gen", "inverter", "--out", "views"];
    let defaults = [
        ("--wn", "1u"),
        ("--ln", "450n"),
        ("--fn", "1"),
        ("--wp", "2u"),
        ("--lp", "400n"),
        ("--fp", "1"),
        ("--name", "inv"),
    ];
    for (key, value) in defaults {
        if !extra.contains(&key) {
            args.extend([key, value]);
        }
    }
    args.extend(extra);
    args
}

/// Checks that a case fails cleanly (exit 1, a ketiq message, nothing written) and names
/// every fragment; returns what is wrong with it.
fn refused(case: &str, args: &[&str], fragments: &[&str]) -> Vec<String> {
    let result = run(case, args);
    let mut problems = Vec::new();
    if result.code != Some(1) {
        problems.push(format!("exit {:?}, expected 1", result.code));
    }
    if !result.stderr.starts_with("ketiq: ") {
        problems.push(format!("stderr does not start with 'ketiq: ': {:?}", result.stderr));
    }
    for fragment in fragments {
        if !result.stderr.contains(fragment) {
            problems.push(format!("stderr does not name '{fragment}'"));
        }
    }
    let written = result.written();
    if !written.is_empty() {
        problems.push(format!("wrote {written:?}"));
    }
    let first_line = result.stderr.lines().next().unwrap_or("");
    eprintln!("cli: {case}: exit {:?}: {first_line}", result.code);
    problems.into_iter().map(|p| format!("{case} ({}): {p}", args.join(" "))).collect()
}

/// Checks that a case passes and writes the four views of `name`.
fn accepted(case: &str, args: &[&str], name: &str) -> Vec<String> {
    accepted_after(case, |_| {}, args, name)
}

/// Checks that a case passes after `setup` and writes the four views of `name`.
fn accepted_after(case: &str, setup: impl FnOnce(&Path), args: &[&str], name: &str) -> Vec<String> {
    let result = run_after(case, setup, args);
    let mut problems = Vec::new();
    if result.code != Some(0) {
        problems.push(format!("exit {:?}: {}", result.code, result.stderr.trim()));
    }
    for extension in VIEWS {
        let path = result.dir.join("views").join(format!("{name}.{extension}"));
        match std::fs::metadata(&path) {
            Ok(m) if m.len() > 0 => {}
            _ => problems.push(format!("no {name}.{extension} in views")),
        }
    }
    eprintln!("cli: {case}: exit {:?}: {}", result.code, result.stdout.trim());
    problems.into_iter().map(|p| format!("{case} ({}): {p}", args.join(" "))).collect()
}

fn rule(param: &str, rule: &str) -> String {
    format!("parameter {param} breaks rule {rule}")
}

fn assert_none(problems: Vec<String>) {
    assert!(problems.is_empty(), "\n{}", problems.join("\n"));
}

#[test]
fn mos_sizes_off_the_rules_are_refused() {
    let cases: &[(&str, Vec<&str>, String)] = &[
        ("w_below_act_a", mos(&["--w", "140n"]), rule("w", "Act.a")),
        ("w_below_act_a_by_a_step", mos(&["--w", "145n"]), rule("w", "Act.a")),
        ("w_at_act_a_without_contact", mos(&["--w", "150n"]), rule("w", "Cnt.a, Cnt.c")),
        ("nmos_l_below_gat_a3", mos(&["--l", "445n"]), rule("l", "Gat.a3")),
        ("nmos_l_at_the_pmos_limit", mos(&["--l", "400n"]), rule("l", "Gat.a3")),
        ("pmos_l_below_gat_a4", mos(&["--flavour", "sg13_hv_pmos", "--l", "395n"]), rule("l", "Gat.a4")),
        ("w_off_grid", mos(&["--w", "2002n"]), rule("w", "grid")),
        ("l_off_grid", mos(&["--l", "1003n"]), rule("l", "grid")),
        ("finger_off_grid", mos(&["--w", "2005n", "--fingers", "2"]), rule("w", "grid")),
        ("zero_fingers", mos(&["--fingers", "0"]), rule("fingers", "fingers >= 1")),
        ("finger_too_narrow", mos(&["--w", "1180n", "--fingers", "4"]), rule("w", "Cnt.a, Cnt.c")),
        ("single_finger_too_narrow", mos(&["--w", "295n"]), rule("w", "Cnt.a, Cnt.c")),
        ("negative_w", mos(&["--w", "-2u"]), rule("w", "positive size")),
        ("zero_l", mos(&["--l", "0"]), rule("l", "positive size")),
    ];
    let mut problems = Vec::new();
    for (case, args, message) in cases {
        problems.extend(refused(case, args, &[message]));
    }
    assert_none(problems);
}

#[test]
fn mos_sizes_at_the_limits_pass() {
    let cases: &[(&str, Vec<&str>, &str)] = &[
        ("nmos_l_at_gat_a3", mos(&["--l", "450n"]), "hvn_w2_l0p45_f1"),
        ("pmos_l_at_gat_a4", mos(&["--flavour", "sg13_hv_pmos", "--l", "400n"]), "hvp_w2_l0p4_f1"),
        ("single_finger_holds_a_contact", mos(&["--w", "300n"]), "hvn_w0p3_l1_f1"),
        ("four_fingers_hold_contacts", mos(&["--w", "1200n", "--fingers", "4"]), "hvn_w1p2_l1_f4"),
        ("w_on_grid", mos(&["--w", "2005n"]), "hvn_w2p005_l1_f1"),
        ("fingers_on_grid", mos(&["--w", "2010n", "--fingers", "2"]), "hvn_w2p01_l1_f2"),
        (
            "short_flavour_and_bare_nanometres",
            mos(&["--flavour", "pmos", "--w", "2000", "--l", "400"]),
            "hvp_w2_l0p4_f1",
        ),
        ("named", mos(&["--name", "my_switch"]), "my_switch"),
    ];
    let mut problems = Vec::new();
    for (case, args, name) in cases {
        problems.extend(accepted(case, args, name));
    }
    assert_none(problems);
}

#[test]
fn flavours_outside_the_library_are_refused() {
    let mut problems = Vec::new();
    let message = rule("flavour", "kit devices");
    problems.extend(refused(
        "flavour_not_in_kit",
        &mos(&["--flavour", "nokit_nmos"]),
        &[&message, "no such device"],
    ));
    problems.extend(refused(
        "thin_oxide_flavour",
        &mos(&["--flavour", "sg13_lv_nmos"]),
        &[&message, "thick-oxide"],
    ));
    problems.extend(refused(
        "thin_oxide_pmos",
        &mos(&["--flavour", "sg13_lv_pmos"]),
        &[&message, "thick-oxide"],
    ));
    assert_none(problems);
}

#[test]
fn garbled_input_is_refused() {
    let mut problems = Vec::new();
    problems.extend(refused("w_not_a_size", &mos(&["--w", "wide"]), &[&rule("w", "size")]));
    problems.extend(refused("w_below_a_nanometre", &mos(&["--w", "2.2005u"]), &[&rule("w", "grid")]));
    problems.extend(refused("w_unit_only", &mos(&["--w", "u"]), &[&rule("w", "size")]));
    problems.extend(refused(
        "fingers_not_a_count",
        &mos(&["--fingers", "two"]),
        &[&rule("fingers", "fingers >= 1")],
    ));
    problems.extend(refused(
        "fingers_negative",
        &mos(&["--fingers", "-1"]),
        &[&rule("fingers", "fingers >= 1")],
    ));
    assert_none(problems);
}

#[test]
fn options_are_checked() {
    let mut problems = Vec::new();
    let without_l = ["gen", "mos", "--out", "views", "--flavour", "sg13_hv_nmos", "--w", "2u"];
    problems.extend(refused("missing_option", &without_l, &["--l", "required"]));
    let without_flavour = ["gen", "mos", "--out", "views", "--w", "2u", "--l", "1u"];
    problems.extend(refused("missing_flavour", &without_flavour, &["--flavour", "required"]));
    problems.extend(refused("option_without_value", &mos(&["--fingers"]), &["--fingers", "needs a value"]));
    problems.extend(refused("unknown_option", &mos(&["--width", "2u"]), &["unknown option --width"]));
    problems.extend(refused(
        "unknown_option_of_gen",
        &["gen", "--out", "views", "--flavour", "nmos"],
        &["unknown option --flavour"],
    ));
    problems.extend(refused(
        "inverter_without_name",
        &["gen", "inverter", "--out", "views", "--wn", "1u", "--ln", "450n", "--wp", "2u", "--lp", "400n"],
        &["--name", "required"],
    ));
    problems.extend(refused("unknown_command", &["frobnicate"], &["usage"]));
    problems.extend(refused("no_command", &[], &["usage"]));
    assert_none(problems);
}

#[test]
fn inverter_fingers_fit_the_row() {
    let mut problems = Vec::new();
    problems.extend(refused(
        "inverter_nmos_finger_too_wide",
        &inverter(&["--wn", "2.5u", "--fn", "1"]),
        &[&rule("nmos.w", "row height")],
    ));
    problems.extend(refused(
        "inverter_nmos_finger_a_step_too_wide",
        &inverter(&["--wn", "2.085u"]),
        &[&rule("nmos.w", "row height")],
    ));
    problems.extend(refused(
        "inverter_pmos_finger_a_step_too_wide",
        &inverter(&["--wp", "2.085u"]),
        &[&rule("pmos.w", "row height")],
    ));
    problems.extend(refused(
        "inverter_nmos_l_below_gat_a3",
        &inverter(&["--ln", "445n"]),
        &[&rule("nmos.l", "Gat.a3")],
    ));
    problems.extend(refused(
        "inverter_pmos_l_below_gat_a4",
        &inverter(&["--lp", "395n"]),
        &[&rule("pmos.l", "Gat.a4")],
    ));
    problems.extend(accepted("inverter_nmos_finger_at_the_row", &inverter(&["--wn", "2.08u"]), "inv"));
    problems.extend(accepted("inverter_pmos_finger_at_the_row", &inverter(&["--wp", "2.08u"]), "inv"));
    problems.extend(accepted("inverter_two_fingers", &inverter(&["--wn", "2.5u", "--fn", "2"]), "inv"));
    assert_none(problems);
}

#[test]
fn catalogue_names_are_listed_and_built() {
    // the names need neither the design point nor the sizing table
    let names = ketiq::catalogue::names();
    let listed = run("list", &["list"]);
    assert_eq!(listed.code, Some(0), "{}", listed.stderr);
    let lines: Vec<&str> = listed.stdout.lines().collect();
    eprintln!("cli: list: {} names", lines.len());
    assert_eq!(lines, names, "ketiq list and catalogue::names() differ");

    let mut problems = Vec::new();
    problems.extend(refused_after(
        "unknown_cell",
        project,
        &["gen", "--out", "views", "nokit_cell"],
        &["nokit_cell", "catalogue"],
    ));
    problems.extend(refused_after(
        "known_and_unknown_cell",
        project,
        &["gen", "--out", "views", &names[0], "nokit_cell"],
        &["nokit_cell"],
    ));
    problems.extend(accepted_after("one_cell", project, &["gen", "--out", "views", &names[0]], &names[0]));

    // build every cell, the bank schematic and the bench includes
    let all = run_after("every_cell", project, &["gen", "--out", "views"]);
    eprintln!("cli: every_cell: exit {:?}", all.code);
    if all.code != Some(0) {
        problems.push(format!("every_cell: exit {:?}: {}", all.code, all.stderr));
    }
    let written: Vec<String> = all.written().into_iter().filter(|path| path.starts_with("views")).collect();
    let mut expected: Vec<String> = ["views", "views/design.inc", "views/slice_targets.inc", "views/tiq_bank.spice", "views/tiq_bank.cdl", "views/tiq_bank.gds", "views/tiq_bank.lef"].map(String::from).to_vec();
    for name in &names {
        expected.extend(VIEWS.iter().map(|e| format!("views/{name}.{e}")));
    }
    expected.sort();
    if written != expected {
        problems.push(format!("every_cell wrote {written:?}, expected {expected:?}"));
    }
    assert_none(problems);
}

#[test]
fn names_that_break_the_views_are_refused() {
    let mut problems = Vec::new();
    for (case, name) in [
        ("name_with_space", "my dev"),
        ("name_with_path", "../escape"),
        ("name_with_dot", "inv.v2"),
        ("empty_name", ""),
    ] {
        let args = mos(&["--name", name]);
        problems.extend(refused(case, &args, &["name"]));
    }
    assert_none(problems);
}

#[test]
fn stray_and_repeated_options_are_refused() {
    let mut problems = Vec::new();
    problems.extend(refused("stray_word", &mos(&["--fingers", "2", "4"]), &["4"]));
    problems.extend(refused(
        "repeated_option",
        &mos(&["--w", "3u"]).into_iter().chain(["--w", "2u"]).collect::<Vec<_>>(),
        &["--w"],
    ));
    assert_none(problems);
}

/// Checks that a case fails with a ketiq message naming every fragment and leaves the case
/// folder as `setup` made it.
fn refused_after(case: &str, setup: impl Fn(&Path), args: &[&str], fragments: &[&str]) -> Vec<String> {
    let reference = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("cli").join(format!("{case}_before"));
    let _ = std::fs::remove_dir_all(&reference);
    std::fs::create_dir_all(&reference).unwrap();
    setup(&reference);
    let before = Run { code: None, stdout: String::new(), stderr: String::new(), dir: reference }.written();

    let result = run_after(case, setup, args);
    let mut problems = Vec::new();
    if result.code != Some(1) {
        problems.push(format!("exit {:?}, expected 1", result.code));
    }
    for fragment in fragments {
        if !result.stderr.contains(fragment) {
            problems.push(format!("stderr does not name '{fragment}': {}", result.stderr.trim()));
        }
    }
    let after = result.written();
    if after != before {
        problems.push(format!("left {after:?}, expected only {before:?}"));
    }
    eprintln!("cli: {case}: exit {:?}: {}", result.code, result.stderr.lines().next().unwrap_or(""));
    problems.into_iter().map(|p| format!("{case}: {p}")).collect()
}

#[test]
fn failed_writes_leave_no_partial_set() {
    let mut problems = Vec::new();

    // the third view cannot be written: the two before it must not stay
    let blocked = |dir: &Path| std::fs::create_dir_all(dir.join("views/.inv.gds.partial")).unwrap();
    problems.extend(refused_after("gds_blocked", blocked, &inverter(&[]), &["views/.inv.gds.partial"]));

    // a folder stands where the last view goes
    let lef_folder = |dir: &Path| std::fs::create_dir_all(dir.join("views/inv.lef")).unwrap();
    problems.extend(refused_after("lef_is_a_folder", lef_folder, &inverter(&[]), &["views/inv.lef", "folder"]));

    // the output folder is a file
    let out_file = |dir: &Path| std::fs::write(dir.join("views"), "not a folder").unwrap();
    problems.extend(refused_after("out_is_a_file", out_file, &inverter(&[]), &["views"]));
    assert_none(problems);
}

#[test]
fn sizes_out_of_range_and_empty_paths_are_refused() {
    let mut problems = Vec::new();
    problems.extend(refused("w_huge", &mos(&["--w", "1e20u"]), &[&rule("w", "library range")]));
    problems.extend(refused("w_infinite", &mos(&["--w", "inf"]), &[&rule("w", "library range")]));
    problems.extend(refused("l_infinite", &mos(&["--l", "-inf"]), &[&rule("l", "library range")]));
    problems.extend(refused("wp_huge", &inverter(&["--wp", "1e20u"]), &[&rule("wp", "library range")]));
    problems.extend(refused("empty_out", &["gen", "mos", "--out", "", "--flavour", "nmos", "--w", "2u", "--l", "1u"], &["--out", "empty"]));
    problems.extend(refused("blank_out", &["gen", "--out", " "], &["--out", "empty"]));
    problems.extend(refused("size_empty_out", &["size", "--out", ""], &["--out", "empty"]));
    assert_none(problems);
}

#[test]
fn help_prints_the_usage() {
    for (case, args) in [("help", vec!["--help"]), ("gen_help", vec!["gen", "--help"]), ("size_help", vec!["size", "-h"])] {
        let result = run(case, &args);
        eprintln!("cli: {case}: exit {:?}", result.code);
        assert_eq!(result.code, Some(0), "{case}: {}", result.stderr);
        assert!(result.stdout.starts_with("usage:") && result.stdout.contains("ketiq size"), "{case}: {}", result.stdout);
        assert!(result.written().is_empty(), "{case} wrote {:?}", result.written());
    }
}

fn repository(path: &str) -> String {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path).display().to_string()
}

#[test]
fn bad_design_points_are_refused() {
    let committed = std::fs::read_to_string(repository("data/design_point.toml")).unwrap();
    let fit = repository("data/hv_fit.toml");
    let sizing = repository("data/tiq_sizing.csv");
    let s1_rule = rule("selector.s1_fingers", "fingers >= 1");
    let cases = [
        ("missing_key", committed.replace("v_hi = 1.90\n", ""), vec!["missing field `v_hi`", "point.toml"]),
        ("v_hi_below_v_lo", committed.replace("v_hi = 1.90", "v_hi = 0.95"), vec!["must lie above v_lo", "point.toml"]),
        ("missing_s1_fingers", committed.replace("s1_fingers = 3\n", ""), vec!["missing field `s1_fingers`", "point.toml"]),
        ("s1_without_fingers", committed.replace("s1_fingers = 3", "s1_fingers = 0"), vec![s1_rule.as_str(), "point.toml"]),
    ];
    let mut problems = Vec::new();
    for (case, text, fragments) in cases {
        assert_ne!(text, committed, "{case}: the edit does not match the committed point");
        let setup = |dir: &Path| std::fs::write(dir.join("point.toml"), &text).unwrap();
        let args = ["size", "--design", "point.toml", "--fit", &fit, "--out", "table.csv", "--runs", "runs"];
        problems.extend(refused_after(case, setup, &args, &fragments));
        let args = ["gen", "--design", "point.toml", "--sizing", &sizing, "--out", "views"];
        problems.extend(refused_after(&format!("{case}_gen"), setup, &args, &fragments));
    }
    let other_length = committed.replace("l_um = 1.25", "l_um = 2.0");
    assert_ne!(other_length, committed, "the committed point no longer holds l_um = 1.25");
    let setup = |dir: &Path| std::fs::write(dir.join("point.toml"), &other_length).unwrap();
    let args = ["size", "--design", "point.toml", "--fit", &fit, "--out", "table.csv"];
    problems.extend(refused_after("fit_at_another_length", setup, &args, &["fitted at L = 1.25 um", "2 um long"]));
    assert_none(problems);
}

#[test]
fn failed_simulations_name_the_slice_and_the_folder() {
    let design = repository("data/design_point.toml");
    let fit = repository("data/hv_fit.toml");
    let cases = [
        ("crashed", "exit 3", "ngspice exited with 3"),
        ("silent", "exit 0", "printed nothing"),
        ("missing_figure", "echo 'Circuit: slice'", "figure vt_v is missing"),
        ("garbled_line", "echo 'vt_v = 1.45volts'", "garbled figure line"),
        ("twice", "echo 'vt_v = 1.45'; echo 'vt_v = 1.46'", "printed twice"),
    ];
    let mut problems = Vec::new();
    for (case, body, expected) in cases {
        let setup = |dir: &Path| {
            let script = dir.join("fake_ngspice");
            std::fs::write(&script, format!("#!/bin/sh\n{body}\n")).unwrap();
            use std::os::unix::fs::PermissionsExt;
            std::fs::set_permissions(&script, std::fs::Permissions::from_mode(0o755)).unwrap();
        };
        let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("cli").join(case);
        let program = dir.join("fake_ngspice").display().to_string();
        let args = [
            "size", "--design", &design, "--fit", &fit, "--only", "32", "--out", "table.csv", "--runs", "runs", "--ngspice",
            &program,
        ];
        let result = run_after(case, setup, &args);
        eprintln!("cli: {case}: exit {:?}: {}", result.code, result.stderr.trim());
        let fragments = [expected, "slice k = 32", "step 1", "runs/k32/step1"];
        for fragment in fragments {
            if !result.stderr.contains(fragment) {
                problems.push(format!("{case}: stderr does not name '{fragment}': {}", result.stderr.trim()));
            }
        }
        if result.code != Some(1) || result.dir.join("table.csv").exists() {
            problems.push(format!("{case}: exit {:?}, table written: {}", result.code, result.dir.join("table.csv").exists()));
        }
    }
    assert_none(problems);
}

/// Copies the committed design point, fit and sizing table into a case folder, where the
/// repository holds them.
fn project(dir: &Path) {
    std::fs::create_dir_all(dir.join("data")).unwrap();
    for file in ["data/design_point.toml", "data/hv_fit.toml", "data/tiq_sizing.csv"] {
        std::fs::copy(repository(file), dir.join(file)).unwrap();
    }
}

fn committed(file: &str) -> String {
    std::fs::read_to_string(repository(file)).unwrap()
}

fn microvolts(field: &str) -> i64 {
    (field.parse::<f64>().unwrap() * 1e6).round() as i64
}

/// The committed design point with v_hi lowered to 1.80 V, and the committed sizing table moved
/// onto its targets with every residual kept.
fn lowered_range() -> (String, String) {
    let design = committed("data/design_point.toml");
    let lowered = design.replace("v_hi = 1.90", "v_hi = 1.80");
    assert_ne!(lowered, design, "the committed point no longer holds v_hi = 1.90");
    let mut table = String::new();
    for line in committed("data/tiq_sizing.csv").lines() {
        let mut fields: Vec<String> = line.split(',').map(String::from).collect();
        if let Ok(k) = fields[0].parse::<i64>() {
            let target = 1_000_000 + k * 12_500;
            let vt = target + microvolts(&fields[6]) - microvolts(&fields[1]);
            fields[1] = format!("{}.{:06}", target / 1_000_000, target % 1_000_000);
            fields[6] = format!("{}.{:06}", vt / 1_000_000, vt % 1_000_000);
        }
        table.push_str(&fields.join(","));
        table.push('\n');
    }
    (lowered, table)
}

/// The committed sizing table with the pmos of slice 32 widened from 3.64 um to 3.94 um.
fn widened_table() -> String {
    let table = committed("data/tiq_sizing.csv");
    let widened = table.replace("\n32,1.450000,2.000,1,3.640,2,", "\n32,1.450000,2.000,1,3.940,2,");
    assert_ne!(widened, table, "the committed table no longer holds slice 32 at 3.64 um");
    widened
}

fn read(dir: &Path, file: &str) -> String {
    std::fs::read_to_string(dir.join(file)).unwrap_or_else(|e| format!("cannot read {file}: {e}"))
}

/// Notes every fragment that `text` of `file` lacks.
fn lacks(case: &str, file: &str, text: &str, fragments: &[&str]) -> Vec<String> {
    fragments.iter().filter(|f| !text.contains(*f)).map(|f| format!("{case}: {file} does not hold '{f}'")).collect()
}

fn succeeded(case: &str, result: &Run) -> Vec<String> {
    let said = if result.code == Some(0) { result.stdout.lines().last() } else { result.stderr.lines().next() };
    eprintln!("cli: {case}: exit {:?}: {}", result.code, said.unwrap_or(""));
    match result.code {
        Some(0) => Vec::new(),
        code => vec![format!("{case}: exit {code:?}: {}", result.stderr.trim())],
    }
}

#[test]
fn gen_reads_the_files_of_its_folder() {
    let mut problems = Vec::new();

    // an edited range reaches the includes and the bank
    let (design, table) = lowered_range();
    let lowered = |dir: &Path| {
        project(dir);
        std::fs::write(dir.join("data/design_point.toml"), &design).unwrap();
        std::fs::write(dir.join("data/tiq_sizing.csv"), &table).unwrap();
    };
    let result = run_after("edited_range", lowered, &["gen", "--out", "views"]);
    problems.extend(succeeded("edited_range", &result));
    let include = read(&result.dir, "views/design.inc");
    problems.extend(lacks("edited_range", "design.inc", &include, &[".param v_lo=1.000000 v_hi=1.800000"]));
    let targets = read(&result.dir, "views/slice_targets.inc");
    problems.extend(lacks("edited_range", "slice_targets.inc", &targets, &["target32=1.400000", "target63=1.787500"]));
    let bank = read(&result.dir, "views/tiq_bank.spice");
    problems.extend(lacks("edited_range", "tiq_bank.spice", &bank, &["from data/design_point.toml and data/tiq_sizing.csv"]));

    // an edited table reaches a slice, its comparator and the slices netlist
    let widened = |dir: &Path| {
        project(dir);
        std::fs::write(dir.join("data/tiq_sizing.csv"), widened_table()).unwrap();
    };
    let device = "sg13_hv_pmos w=3.94u l=1.25u ng=2";
    let result = run_after("edited_slice", widened, &["gen", "--out", "views", "tiq_slice32", "tiq_comp32"]);
    problems.extend(succeeded("edited_slice", &result));
    problems.extend(lacks("edited_slice", "tiq_slice32.spice", &read(&result.dir, "views/tiq_slice32.spice"), &[device]));
    problems.extend(lacks("edited_slice", "tiq_comp32.spice", &read(&result.dir, "views/tiq_comp32.spice"), &[device]));
    let result = run_after("edited_slices", widened, &["slices", "--out", "slices.spice"]);
    problems.extend(succeeded("edited_slices", &result));
    problems.extend(lacks("edited_slices", "slices.spice", &read(&result.dir, "slices.spice"), &[device]));

    // size reads the point of its folder too, and stops at the fit's other length
    let longer = |dir: &Path| {
        project(dir);
        let text = committed("data/design_point.toml").replace("l_um = 1.25", "l_um = 2.0");
        std::fs::write(dir.join("data/design_point.toml"), text).unwrap();
    };
    let args = ["size", "--out", "table.csv", "--runs", "runs"];
    problems.extend(refused_after("edited_length", longer, &args, &["data/hv_fit.toml is fitted at L = 1.25 um", "2 um long"]));
    assert_none(problems);
}

#[test]
fn missing_files_are_named_with_their_option() {
    let without = |file: &'static str| {
        move |dir: &Path| {
            project(dir);
            std::fs::remove_file(dir.join(file)).unwrap();
        }
    };
    let design = ["data/design_point.toml is missing", "--design"];
    let sizing = ["data/tiq_sizing.csv is missing", "--sizing"];
    let fit = ["data/hv_fit.toml is missing", "--fit"];
    let mut problems = Vec::new();
    problems.extend(refused("gen_in_an_empty_folder", &["gen", "--out", "views"], &design));
    problems.extend(refused_after("gen_without_design", without("data/design_point.toml"), &["gen", "--out", "views"], &design));
    problems.extend(refused_after("gen_without_sizing", without("data/tiq_sizing.csv"), &["gen", "--out", "views"], &sizing));
    problems.extend(refused_after(
        "gen_slice_without_design",
        without("data/design_point.toml"),
        &["gen", "--out", "views", "tiq_slice32"],
        &design,
    ));
    problems.extend(refused_after(
        "gen_slice_without_sizing",
        without("data/tiq_sizing.csv"),
        &["gen", "--out", "views", "tiq_slice32"],
        &sizing,
    ));
    problems.extend(refused_after("slices_without_design", without("data/design_point.toml"), &["slices", "--out", "s.spice"], &design));
    problems.extend(refused_after("slices_without_sizing", without("data/tiq_sizing.csv"), &["slices", "--out", "s.spice"], &sizing));
    let size = ["size", "--out", "table.csv", "--runs", "runs"];
    problems.extend(refused_after("size_without_design", without("data/design_point.toml"), &size, &design));
    problems.extend(refused_after("size_without_fit", without("data/hv_fit.toml"), &size, &fit));

    // a named file that is missing is named as given
    problems.extend(refused_after(
        "gen_with_a_missing_design",
        project,
        &["gen", "--design", "alt/point.toml", "--out", "views"],
        &["alt/point.toml", "No such file"],
    ));
    assert_none(problems);
}

#[test]
fn named_files_win_over_the_defaults() {
    let mut problems = Vec::new();

    // a garbled default point is not read when another is named
    let garbled = |dir: &Path| {
        project(dir);
        std::fs::write(dir.join("data/design_point.toml"), "v_lo = [\n").unwrap();
        std::fs::create_dir_all(dir.join("alt")).unwrap();
        std::fs::copy(repository("data/design_point.toml"), dir.join("alt/point.toml")).unwrap();
    };
    let result = run_after("named_over_garbled", garbled, &["gen", "--design", "alt/point.toml", "--out", "views"]);
    problems.extend(succeeded("named_over_garbled", &result));
    let include = read(&result.dir, "views/design.inc");
    problems.extend(lacks("named_over_garbled", "design.inc", &include, &["v_hi=1.900000"]));

    // a named point and table win over the committed ones
    let (design, table) = lowered_range();
    let alternative = |dir: &Path| {
        project(dir);
        std::fs::create_dir_all(dir.join("alt")).unwrap();
        std::fs::write(dir.join("alt/point.toml"), &design).unwrap();
        std::fs::write(dir.join("alt/table.csv"), &table).unwrap();
    };
    let args = ["gen", "--design", "alt/point.toml", "--sizing", "alt/table.csv", "--out", "views"];
    let result = run_after("named_over_committed", alternative, &args);
    problems.extend(succeeded("named_over_committed", &result));
    let include = read(&result.dir, "views/design.inc");
    problems.extend(lacks("named_over_committed", "design.inc", &include, &["v_hi=1.800000"]));
    let bank = read(&result.dir, "views/tiq_bank.spice");
    problems.extend(lacks("named_over_committed", "tiq_bank.spice", &bank, &["from alt/point.toml and alt/table.csv"]));

    // a named point is held to the default table when no table is named
    problems.extend(refused_after(
        "named_point_against_the_committed_table",
        alternative,
        &["gen", "--design", "alt/point.toml", "--out", "views"],
        &["data/tiq_sizing.csv", "target 1.014063 V, but the design point gives 1.012500 V"],
    ));
    assert_none(problems);
}

const KLVS_CELL: &str = "hvn_w2_l1_f1";

/// Writes the views of a small catalogue cell into `views` of a case folder.
fn cell_views(dir: &Path) {
    project(dir);
    let output = Command::new(env!("CARGO_BIN_EXE_ketiq"))
        .args(["gen", "--out", "views", KLVS_CELL])
        .current_dir(dir)
        .output()
        .unwrap();
    assert!(output.status.success(), "ketiq gen {KLVS_CELL}: {}", String::from_utf8_lossy(&output.stderr));
}

fn klvs_case(file: &str) -> String {
    repository(&format!("tests/cases/klvs/{file}"))
}

/// Runs ketiq klvs on the cell's layout against `netlist`, in run folder `lvs` of the case folder.
fn kit_lvs(case: &str, gds: &str, netlist: &str) -> Run {
    let args = ["klvs", "--gds", gds, "--netlist", netlist, "--top", KLVS_CELL, "--out", "lvs"];
    let result = run_after(case, cell_views, &args);
    let said = if result.code == Some(0) { &result.stdout } else { &result.stderr };
    eprintln!("cli: {case}: exit {:?}: {}", result.code, said.trim());
    result
}

/// Checks that a kit run failed naming every fragment and the log of the run folder.
fn kit_lvs_failed(case: &str, result: &Run, fragments: &[&str]) -> Vec<String> {
    let mut problems = Vec::new();
    if result.code != Some(1) {
        problems.push(format!("{case}: exit {:?}, expected 1", result.code));
    }
    if !result.stderr.starts_with("ketiq: klvs ") || result.stderr.trim().lines().count() != 1 {
        problems.push(format!("{case}: stderr is not one ketiq klvs line: {:?}", result.stderr));
    }
    for fragment in fragments.iter().chain(&["lvs/", ".log", " s: "]) {
        if !result.stderr.contains(fragment) {
            problems.push(format!("{case}: stderr does not name '{fragment}'"));
        }
    }
    if !result.stdout.is_empty() {
        problems.push(format!("{case}: stdout is not empty: {:?}", result.stdout));
    }
    problems
}

#[test]
fn kit_lvs_matches_a_cell_and_fails_a_wider_device() {
    let gds = format!("views/{KLVS_CELL}.gds");
    let mut problems = Vec::new();

    // the cell matches its own netlist
    let result = kit_lvs("klvs_match", &gds, &format!("views/{KLVS_CELL}.cdl"));
    let log = result.dir.join(format!("lvs/{KLVS_CELL}.log"));
    if result.code != Some(0) {
        problems.push(format!("klvs_match: exit {:?}: {}", result.code, result.stderr.trim()));
    }
    let line = result.stdout.trim();
    if !line.starts_with(&format!("ketiq: klvs {KLVS_CELL}: match after ")) || !line.ends_with(&log.display().to_string()) {
        problems.push(format!("klvs_match: stdout is not the verdict line with the log: {line:?}"));
    }
    if !log.is_file() {
        problems.push(format!("klvs_match: no {}", log.display()));
    }

    // the same layout against its netlist with the device 0.2 um wider fails
    let wide = klvs_case(&format!("{KLVS_CELL}_wide.cdl"));
    let result = kit_lvs("klvs_wide_device", &gds, &wide);
    let generated = read(&result.dir, &format!("views/{KLVS_CELL}.cdl"));
    let widened = generated.replace("sg13_hv_nmos w=2u ", "sg13_hv_nmos w=2.2u ");
    let body = |text: &str| text.lines().filter(|l| !l.starts_with('*')).collect::<Vec<_>>().join("\n");
    if widened == generated || body(&widened) != body(&committed(&format!("tests/cases/klvs/{KLVS_CELL}_wide.cdl"))) {
        problems.push(format!("klvs_wide_device: {wide} is not the generated netlist with w=2.2u"));
    }
    problems.extend(kit_lvs_failed("klvs_wide_device", &result, &["mismatch after", "LVS mismatch", "lvsdb"]));
    assert_none(problems);
}

#[test]
fn kit_lvs_fails_on_missing_and_garbled_input() {
    let gds = format!("views/{KLVS_CELL}.gds");
    let cdl = format!("views/{KLVS_CELL}.cdl");
    let mut problems = Vec::new();

    // missing files stop the run before the deck starts
    let result = kit_lvs("klvs_missing_gds", "views/absent.gds", &cdl);
    problems.extend(kit_lvs_failed("klvs_missing_gds", &result, &["layout views/absent.gds not found", "lvs/absent.log not written"]));
    if result.dir.join("lvs").exists() {
        problems.push("klvs_missing_gds: the run folder was made".to_string());
    }
    let result = kit_lvs("klvs_missing_netlist", &gds, "views/absent.cdl");
    problems.extend(kit_lvs_failed(
        "klvs_missing_netlist",
        &result,
        &["netlist views/absent.cdl not found", &format!("lvs/{KLVS_CELL}.log not written")],
    ));

    // a garbled netlist crashes the deck
    let garbled = klvs_case(&format!("{KLVS_CELL}_garbled.cdl"));
    let result = kit_lvs("klvs_garbled_netlist", &gds, &garbled);
    problems.extend(kit_lvs_failed("klvs_garbled_netlist", &result, &["no verdict after", "LVS deck failed", "run_lvs.out"]));

    // the run needs every option
    let args = ["klvs", "--gds", &gds, "--netlist", &cdl, "--out", "lvs"];
    problems.extend(refused_after("klvs_without_top", cell_views, &args, &["--top", "required"]));
    let args = ["klvs", "--gds", &gds, "--netlist", &cdl, "--top", KLVS_CELL];
    problems.extend(refused_after("klvs_without_out", cell_views, &args, &["--out", "required"]));
    assert_none(problems);
}
