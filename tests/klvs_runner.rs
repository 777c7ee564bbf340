// KLayout LVS runner tests

use std::fs;
use std::path::{Path, PathBuf};
use std::sync::{Condvar, Mutex};
use std::time::{Duration, Instant};

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use ketiq::klvs::{run_lvs, run_lvs_with, KlvsError, LvsOptions, LvsVerdict};

// Kit layers as (layer, datatype)
const ACTIV: (i16, i16) = (1, 0);
const GATPOLY: (i16, i16) = (5, 0);
const CONT: (i16, i16) = (6, 0);
const METAL1: (i16, i16) = (8, 0);
const METAL1_TEXT: (i16, i16) = (8, 25);
const PSD: (i16, i16) = (14, 0);
const THICK_GATE_OX: (i16, i16) = (44, 0);

// Device sizes in nm
const LENGTH: i32 = 500;
const DIFFUSION: i32 = 380;
const CONT_SIZE: i32 = 160;
const CONT_PITCH: i32 = 340;

const KIT_SLOTS: usize = 2;

static BUSY: Mutex<usize> = Mutex::new(0);
static FREED: Condvar = Condvar::new();

struct KitSlot;

impl Drop for KitSlot {
    fn drop(&mut self) {
        let mut busy = BUSY.lock().unwrap_or_else(|poison| poison.into_inner());
        *busy -= 1;
        FREED.notify_one();
    }
}

// Cargo runs tests on every core, and each kit run keeps one core busy.
fn kit_slot() -> KitSlot {
    let mut busy = BUSY.lock().unwrap_or_else(|poison| poison.into_inner());
    while *busy >= KIT_SLOTS {
        busy = FREED
            .wait(busy)
            .unwrap_or_else(|poison| poison.into_inner());
    }
    *busy += 1;
    KitSlot
}

struct Cell {
    gds: GdsStruct,
}

impl Cell {
    fn new(name: &str) -> Self {
        Self {
            gds: GdsStruct::new(name),
        }
    }

    fn rect(&mut self, (layer, datatype): (i16, i16), x0: i32, y0: i32, x1: i32, y1: i32) {
        let boundary = GdsBoundary {
            layer,
            datatype,
            xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
            ..Default::default()
        };
        self.gds.elems.push(GdsElement::GdsBoundary(boundary));
    }

    fn label(&mut self, text: &str, x: i32, y: i32) {
        let (layer, texttype) = METAL1_TEXT;
        let label = GdsTextElem {
            string: text.to_string(),
            layer,
            texttype,
            xy: GdsPoint::new(x, y),
            ..Default::default()
        };
        self.gds.elems.push(GdsElement::GdsTextElem(label));
    }

    fn contact_column(&mut self, x: i32, width: i32) {
        let count = (width - 2 * 70 + (CONT_PITCH - CONT_SIZE)) / CONT_PITCH;
        for index in 0..count {
            let y = 70 + index * CONT_PITCH;
            self.rect(CONT, x, y, x + CONT_SIZE, y + CONT_SIZE);
        }
    }

    fn save(self, path: &Path) {
        let mut library = GdsLibrary::new("ketiq_klvs");
        library.structs.push(self.gds);
        library.save(path).expect("write test GDS");
    }
}

/// Thick-oxide nmos with `fingers` gates of `finger_width` nm and a p-tap on its left.
///
/// Source strips carry label S and drain strips D. Two or more fingers join
/// their sources with a Metal1 bar below the device and their gates with a
/// poly bar above it.
fn write_hv_nmos(path: &Path, name: &str, fingers: i32, finger_width: i32) {
    let mut cell = Cell::new(name);
    let width = finger_width;
    let pitch = DIFFUSION + LENGTH;
    let right = fingers * pitch + DIFFUSION;

    // Draw diffusion and oxide
    cell.rect(ACTIV, 0, 0, right, width);
    cell.rect(THICK_GATE_OX, -340, -340, right + 340, width + 340);

    // Draw source and drain strips
    for strip in 0..=fingers {
        let x = strip * pitch;
        let source = strip % 2 == 0;
        let bottom = if source && fingers > 1 { -500 } else { 20 };
        cell.contact_column(x + 110, width);
        cell.rect(METAL1, x + 60, bottom, x + 320, width - 20);
        cell.label(if source { "S" } else { "D" }, x + 190, width / 2);
    }
    if fingers > 1 {
        let last_source = fingers - fingers % 2;
        cell.rect(METAL1, 60, -500, last_source * pitch + 320, -240);
    }

    // Draw gates and their contact
    for finger in 0..fingers {
        let x = finger * pitch + DIFFUSION;
        cell.rect(GATPOLY, x, -180, x + LENGTH, width + 440);
    }
    let gate_right = (fingers - 1) * pitch + DIFFUSION + LENGTH;
    cell.rect(GATPOLY, DIFFUSION, width + 210, gate_right, width + 440);
    let middle = DIFFUSION + LENGTH / 2;
    cell.rect(CONT, middle - 80, width + 210, middle + 80, width + 370);
    cell.rect(
        METAL1,
        DIFFUSION,
        width + 160,
        DIFFUSION + LENGTH,
        width + 420,
    );
    cell.label("G", middle, width + 290);

    // Draw the p-tap
    cell.rect(ACTIV, -1000, 0, -640, width);
    cell.rect(PSD, -1100, -100, -540, width + 100);
    cell.contact_column(-890, width);
    cell.rect(METAL1, -940, 20, -680, width - 20);
    cell.label("B", -810, width / 2);

    cell.save(path);
}

fn case(file: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/klvs")
        .join(file)
}

fn run_folder(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("klvs")
        .join(test);
    if folder.exists() {
        fs::remove_dir_all(&folder).expect("clear run folder");
    }
    fs::create_dir_all(&folder).expect("make run folder");
    folder
}

fn report(test: &str, started: Instant, result: &Result<LvsVerdict, KlvsError>) {
    let seconds = started.elapsed().as_secs_f64();
    match result {
        Ok(verdict) => eprintln!(
            "{test}: match after {seconds:.1} s, log {}",
            verdict.log.display()
        ),
        Err(error) => eprintln!("{test}: failed after {seconds:.1} s: {error}"),
    }
}

/// Runs the kit deck on a drawn hv nmos against one netlist of the cases.
fn kit_run(
    test: &str,
    cell: &str,
    fingers: i32,
    finger_width: i32,
    netlist: &str,
) -> Result<LvsVerdict, KlvsError> {
    let folder = run_folder(test);
    let gds = folder.join(format!("{cell}.gds"));
    write_hv_nmos(&gds, cell, fingers, finger_width);

    let _slot = kit_slot();
    eprintln!("{test}: LVS of {cell} ({fingers} x {finger_width} nm) against {netlist}");
    let started = Instant::now();
    let result = run_lvs(&gds, &case(netlist), cell, &folder);
    report(test, started, &result);
    result
}

fn expect_mismatch(result: Result<LvsVerdict, KlvsError>) {
    match result {
        Err(KlvsError::Mismatch { log, .. }) => assert!(log.is_file(), "mismatch without log"),
        other => panic!("expected a mismatch, got {other:?}"),
    }
}

fn expect_tool_failure(result: Result<LvsVerdict, KlvsError>) {
    match result {
        Err(KlvsError::ToolFailed { console, .. }) => {
            assert!(console.is_file(), "failure without console output")
        }
        other => panic!("expected a deck failure, got {other:?}"),
    }
}

/// Runs the stand-in deck, whose behaviour is chosen by the top cell name.
fn replay_run(test: &str, behaviour: &str, time_limit: Duration) -> Result<LvsVerdict, KlvsError> {
    let folder = run_folder(test);
    replay_in(test, &folder, behaviour, time_limit)
}

fn replay_in(
    test: &str,
    folder: &Path,
    behaviour: &str,
    time_limit: Duration,
) -> Result<LvsVerdict, KlvsError> {
    let gds = folder.join("hvn1.gds");
    write_hv_nmos(&gds, "hvn1", 1, 2000);
    let options = LvsOptions {
        python: PathBuf::from("sh"),
        deck: case("deck_replay.sh"),
        time_limit,
    };

    eprintln!("{test}: stand-in deck acting as {behaviour}");
    let started = Instant::now();
    let result = run_lvs_with(&options, &gds, &case("hvn1_match.cir"), behaviour, folder);
    report(test, started, &result);
    result
}

// Kit deck, matching layouts

#[test]
fn single_finger_matches() {
    let verdict =
        kit_run("single_finger_matches", "hvn1", 1, 2000, "hvn1_match.cir").expect("LVS match");
    let extracted = fs::read_to_string(&verdict.extracted).expect("extracted netlist");
    assert!(
        extracted.contains("sg13_hv_nmos"),
        "no hv nmos extracted:\n{extracted}"
    );
}

#[test]
fn two_fingers_match_total_width() {
    kit_run(
        "two_fingers_match_total_width",
        "hvn2",
        2,
        1000,
        "hvn2_match.cir",
    )
    .expect("LVS match");
}

// Kit deck, mismatched netlists

#[test]
fn finger_width_as_w_fails() {
    expect_mismatch(kit_run(
        "finger_width_as_w_fails",
        "hvn2",
        2,
        1000,
        "hvn2_finger_width.cir",
    ));
}

#[test]
fn width_one_step_over_fails() {
    expect_mismatch(kit_run(
        "width_one_step_over_fails",
        "hvn1",
        1,
        2000,
        "hvn1_wide.cir",
    ));
}

#[test]
fn width_one_step_under_fails() {
    expect_mismatch(kit_run(
        "width_one_step_under_fails",
        "hvn1",
        1,
        2000,
        "hvn1_narrow.cir",
    ));
}

#[test]
fn length_one_step_over_fails() {
    expect_mismatch(kit_run(
        "length_one_step_over_fails",
        "hvn1",
        1,
        2000,
        "hvn1_long.cir",
    ));
}

#[test]
fn length_one_step_under_fails() {
    expect_mismatch(kit_run(
        "length_one_step_under_fails",
        "hvn1",
        1,
        2000,
        "hvn1_short.cir",
    ));
}

#[test]
fn swapped_gate_and_drain_fail() {
    expect_mismatch(kit_run(
        "swapped_gate_and_drain_fail",
        "hvn1",
        1,
        2000,
        "hvn1_swapped.cir",
    ));
}

#[test]
fn missing_device_fails() {
    expect_mismatch(kit_run(
        "missing_device_fails",
        "hvn1",
        1,
        2000,
        "hvn1_missing_device.cir",
    ));
}

#[test]
fn thin_oxide_model_fails() {
    expect_mismatch(kit_run(
        "thin_oxide_model_fails",
        "hvn1",
        1,
        2000,
        "hvn1_lv.cir",
    ));
}

#[test]
fn subcircuit_call_form_fails() {
    expect_mismatch(kit_run(
        "subcircuit_call_form_fails",
        "hvn1",
        1,
        2000,
        "hvn1_subcircuit_call.cir",
    ));
}

#[test]
fn body_port_name_must_match_label() {
    expect_mismatch(kit_run(
        "body_port_name_must_match_label",
        "hvn1",
        1,
        2000,
        "hvn1_body_vss.cir",
    ));
}

// Kit deck, bad inputs

#[test]
fn garbled_netlist_fails() {
    expect_tool_failure(kit_run(
        "garbled_netlist_fails",
        "hvn1",
        1,
        2000,
        "hvn1_garbled.cir",
    ));
}

#[test]
fn top_cell_absent_from_netlist_fails() {
    expect_tool_failure(kit_run(
        "top_cell_absent_from_netlist_fails",
        "hvn1",
        1,
        2000,
        "hvn1_other_top.cir",
    ));
}

#[test]
fn missing_gds_fails() {
    let folder = run_folder("missing_gds_fails");
    let gds = folder.join("absent.gds");
    eprintln!("missing_gds_fails: LVS of a layout that was never written");
    let result = run_lvs(&gds, &case("hvn1_match.cir"), "hvn1", &folder);
    match result {
        Err(KlvsError::MissingInput { what: "layout", .. }) => {}
        other => panic!("expected a missing layout, got {other:?}"),
    }
}

#[test]
fn missing_netlist_fails() {
    let folder = run_folder("missing_netlist_fails");
    let gds = folder.join("hvn1.gds");
    write_hv_nmos(&gds, "hvn1", 1, 2000);
    eprintln!("missing_netlist_fails: LVS against a netlist that does not exist");
    let result = run_lvs(&gds, &case("absent.cir"), "hvn1", &folder);
    match result {
        Err(KlvsError::MissingInput {
            what: "netlist", ..
        }) => {}
        other => panic!("expected a missing netlist, got {other:?}"),
    }
}

// Stand-in deck

#[test]
fn replayed_match_log_passes() {
    replay_run(
        "replayed_match_log_passes",
        "match",
        Duration::from_secs(20),
    )
    .expect("replayed match");
}

#[test]
fn replayed_mismatch_log_fails() {
    expect_mismatch(replay_run(
        "replayed_mismatch_log_fails",
        "mismatch",
        Duration::from_secs(20),
    ));
}

#[test]
fn log_without_verdict_fails() {
    match replay_run(
        "log_without_verdict_fails",
        "no_verdict",
        Duration::from_secs(20),
    ) {
        Err(KlvsError::NoVerdict { .. }) => {}
        other => panic!("expected no verdict, got {other:?}"),
    }
}

#[test]
fn missing_log_fails() {
    match replay_run("missing_log_fails", "no_log", Duration::from_secs(20)) {
        Err(KlvsError::UnreadableLog { .. }) => {}
        other => panic!("expected an unreadable log, got {other:?}"),
    }
}

#[test]
fn binary_log_fails() {
    match replay_run("binary_log_fails", "binary_log", Duration::from_secs(20)) {
        Err(KlvsError::UnreadableLog { .. }) => {}
        other => panic!("expected an unreadable log, got {other:?}"),
    }
}

#[test]
fn stale_match_log_is_not_reused() {
    let test = "stale_match_log_is_not_reused";
    let folder = run_folder(test);
    replay_in(test, &folder, "match", Duration::from_secs(20)).expect("first run matches");
    match replay_in(test, &folder, "no_log", Duration::from_secs(20)) {
        Err(KlvsError::UnreadableLog { .. }) => {}
        other => panic!("expected the second run to fail, got {other:?}"),
    }
}

#[test]
fn non_zero_exit_with_match_log_fails() {
    expect_tool_failure(replay_run(
        "non_zero_exit_with_match_log_fails",
        "exit_2",
        Duration::from_secs(20),
    ));
}

#[test]
fn crashed_deck_fails() {
    expect_tool_failure(replay_run(
        "crashed_deck_fails",
        "crash",
        Duration::from_secs(20),
    ));
}

#[test]
fn hung_deck_times_out() {
    let started = Instant::now();
    match replay_run("hung_deck_times_out", "hang", Duration::from_secs(1)) {
        Err(KlvsError::TimedOut { .. }) => {}
        other => panic!("expected a time-out, got {other:?}"),
    }
    assert!(
        started.elapsed() < Duration::from_secs(20),
        "hung deck was not stopped"
    );
}

#[test]
fn missing_interpreter_fails() {
    let folder = run_folder("missing_interpreter_fails");
    let gds = folder.join("hvn1.gds");
    write_hv_nmos(&gds, "hvn1", 1, 2000);
    let options = LvsOptions {
        python: PathBuf::from("absent-python3"),
        deck: case("deck_replay.sh"),
        time_limit: Duration::from_secs(20),
    };
    eprintln!("missing_interpreter_fails: launch an interpreter that does not exist");
    match run_lvs_with(&options, &gds, &case("hvn1_match.cir"), "match", &folder) {
        Err(KlvsError::Launch { .. }) => {}
        other => panic!("expected a launch failure, got {other:?}"),
    }
}

#[test]
fn shell_characters_in_top_cell_fail() {
    let folder = run_folder("shell_characters_in_top_cell_fail");
    let gds = folder.join("hvn1.gds");
    write_hv_nmos(&gds, "hvn1", 1, 2000);
    eprintln!("shell_characters_in_top_cell_fail: top cell with a semicolon");
    let options = LvsOptions {
        python: PathBuf::from("sh"),
        deck: case("deck_replay.sh"),
        time_limit: Duration::from_secs(20),
    };
    match run_lvs_with(
        &options,
        &gds,
        &case("hvn1_match.cir"),
        "hvn1;true",
        &folder,
    ) {
        Err(KlvsError::UnsafeArgument { .. }) => {}
        other => panic!("expected a refused top cell, got {other:?}"),
    }
}
