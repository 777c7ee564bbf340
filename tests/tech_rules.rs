// Rule table and layer numbers against the kit

use std::collections::BTreeMap;
use std::ffi::OsString;
use std::path::PathBuf;

use ketiq::tech::sg13g2::{rules, rules::TABLE, Layer};

const DRC_JSON: &str = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
const DRC_DECK: &str = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc";
const LAYER_MAP: &str = "ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs";
const TOLERANCE: f64 = 1e-9;


fn kit_path(root: Option<OsString>, relative: &str) -> Result<PathBuf, String> {
    let root = root.ok_or("PDK_ROOT is not set, so the kit's rule files cannot be read")?;
    let path = PathBuf::from(root).join(relative);
    if !path.is_file() {
        return Err(format!("{} is missing (PDK_ROOT/{relative})", path.display()));
    }
    Ok(path)
}

fn read_kit(relative: &str) -> String {
    let path = kit_path(std::env::var_os("PDK_ROOT"), relative).unwrap_or_else(|e| panic!("{e}"));
    eprintln!("tech_rules: reading {relative} under PDK_ROOT");
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
}

// JSON

#[derive(Clone, Debug, PartialEq)]
enum Json {
    Null,
    Bool(bool),
    Number(f64),
    Text(String),
    List(Vec<Json>),
    Object(BTreeMap<String, Json>),
}

struct Reader<'a> {
    text: &'a [u8],
    at: usize,
}

impl Reader<'_> {
    fn fail<T>(&self, what: &str) -> Result<T, String> {
        let line = self.text[..self.at.min(self.text.len())].iter().filter(|&&c| c == b'\n').count() + 1;
        Err(format!("JSON line {line}: {what}"))
    }

    fn skip_space(&mut self) {
        while self.at < self.text.len() && self.text[self.at].is_ascii_whitespace() {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<u8> {
        self.skip_space();
        self.text.get(self.at).copied()
    }

    fn expect(&mut self, byte: u8) -> Result<(), String> {
        if self.peek() != Some(byte) {
            return self.fail(&format!("expected '{}'", byte as char));
        }
        self.at += 1;
        Ok(())
    }

    fn value(&mut self) -> Result<Json, String> {
        match self.peek() {
            Some(b'{') => self.object(),
            Some(b'[') => self.list(),
            Some(b'"') => Ok(Json::Text(self.string()?)),
            Some(b'-' | b'0'..=b'9') => self.number(),
            Some(b't') => self.word("true", Json::Bool(true)),
            Some(b'f') => self.word("false", Json::Bool(false)),
            Some(b'n') => self.word("null", Json::Null),
            Some(_) => self.fail("unexpected character"),
            None => self.fail("unexpected end"),
        }
    }

    fn word(&mut self, word: &str, value: Json) -> Result<Json, String> {
        if !self.text[self.at..].starts_with(word.as_bytes()) {
            return self.fail("unknown word");
        }
        self.at += word.len();
        Ok(value)
    }

    fn number(&mut self) -> Result<Json, String> {
        let start = self.at;
        while self.at < self.text.len()
            && matches!(self.text[self.at], b'-' | b'+' | b'.' | b'e' | b'E' | b'0'..=b'9')
        {
            self.at += 1;
        }
        let token = std::str::from_utf8(&self.text[start..self.at]).unwrap();
        match token.parse::<f64>() {
            Ok(v) if v.is_finite() => Ok(Json::Number(v)),
            _ => self.fail(&format!("'{token}' is not a number")),
        }
    }

    fn string(&mut self) -> Result<String, String> {
        self.expect(b'"')?;
        let mut out = String::new();
        loop {
            let Some(&c) = self.text.get(self.at) else { return self.fail("unterminated string") };
            self.at += 1;
            match c {
                b'"' => return Ok(out),
                b'\\' => {
                    let Some(&e) = self.text.get(self.at) else { return self.fail("unterminated string") };
                    self.at += 1;
                    match e {
                        b'"' | b'\\' | b'/' => out.push(e as char),
                        b'n' => out.push('\n'),
                        b't' => out.push('\t'),
                        _ => return self.fail("unsupported escape"),
                    }
                }
                _ => {
                    let start = self.at - 1;
                    let mut end = self.at;
                    while end < self.text.len() && !matches!(self.text[end], b'"' | b'\\') {
                        end += 1;
                    }
                    match std::str::from_utf8(&self.text[start..end]) {
                        Ok(s) => out.push_str(s),
                        Err(_) => return self.fail("string is not UTF-8"),
                    }
                    self.at = end;
                }
            }
        }
    }

    fn list(&mut self) -> Result<Json, String> {
        self.expect(b'[')?;
        let mut items = Vec::new();
        if self.peek() == Some(b']') {
            self.at += 1;
            return Ok(Json::List(items));
        }
        loop {
            items.push(self.value()?);
            match self.peek() {
                Some(b',') => self.at += 1,
                Some(b']') => {
                    self.at += 1;
                    return Ok(Json::List(items));
                }
                _ => return self.fail("expected ',' or ']'"),
            }
        }
    }

    fn object(&mut self) -> Result<Json, String> {
        self.expect(b'{')?;
        let mut fields = BTreeMap::new();
        if self.peek() == Some(b'}') {
            self.at += 1;
            return Ok(Json::Object(fields));
        }
        loop {
            if self.peek() != Some(b'"') {
                return self.fail("expected a key");
            }
            let key = self.string()?;
            self.expect(b':')?;
            let value = self.value()?;
            if fields.insert(key.clone(), value).is_some() {
                return self.fail(&format!("key {key} appears twice"));
            }
            match self.peek() {
                Some(b',') => self.at += 1,
                Some(b'}') => {
                    self.at += 1;
                    return Ok(Json::Object(fields));
                }
                _ => return self.fail("expected ',' or '}'"),
            }
        }
    }
}

fn parse_json(text: &str) -> Result<Json, String> {
    let mut reader = Reader { text: text.as_bytes(), at: 0 };
    let value = reader.value()?;
    if reader.peek().is_some() {
        return reader.fail("text after the end");
    }
    Ok(value)
}

/// The `drc_rules` object of the kit's JSON.
fn drc_rules(text: &str) -> Result<BTreeMap<String, Json>, String> {
    match parse_json(text)? {
        Json::Object(mut top) => match top.remove("drc_rules") {
            Some(Json::Object(rules)) if !rules.is_empty() => Ok(rules),
            Some(_) => Err("drc_rules is empty or not an object".into()),
            None => Err("no drc_rules object".into()),
        },
        _ => Err("the file is not a JSON object".into()),
    }
}

fn number(rules: &BTreeMap<String, Json>, name: &str) -> Result<f64, String> {
    match rules.get(name) {
        Some(Json::Number(v)) => Ok(*v),
        Some(other) => Err(format!("{name} is {other:?} in the kit, not a number")),
        None => Err(format!("the kit has no rule {name}")),
    }
}

/// The value that the DRC deck states in the message of a rule (`output("M2.c1", "... = 0.05")`).
fn deck_value(deck: &str, rule: &str) -> Result<f64, String> {
    let key = format!("output(\"{rule}\",");
    let lines: Vec<&str> = deck.lines().filter(|l| l.contains(&key)).collect();
    let [line] = lines.as_slice() else {
        return Err(format!("{} messages of {rule} in the deck", lines.len()));
    };
    let text = line.trim_end().trim_end_matches(')').trim_end_matches('"');
    let (_, value) = text.rsplit_once("= ").ok_or(format!("no value in the message of {rule}: {line}"))?;
    value.trim().parse().map_err(|_| format!("'{value}' in the message of {rule} is not a number"))
}

// rules

#[test]
fn rule_table_matches_the_kit() {
    let kit = drc_rules(&read_kit(DRC_JSON)).unwrap_or_else(|e| panic!("{DRC_JSON}: {e}"));
    let deck = read_kit(DRC_DECK);
    eprintln!("tech_rules: {} kit rules, {} table entries", kit.len(), TABLE.len());
    let mut problems = Vec::new();
    let deck_only = rules::DECK_ONLY.iter().map(|&(n, _, v)| (n, v));
    for (name, value) in TABLE.iter().copied().chain(deck_only) {
        let kit_value = match rules::DECK_ONLY.iter().find(|(n, _, _)| *n == name) {
            Some((_, deck_rule, _)) => {
                if kit.contains_key(name) {
                    problems.push(format!("{name} is now in the kit's JSON: drop it from DECK_ONLY"));
                }
                deck_value(&deck, deck_rule)
            }
            None => number(&kit, name),
        };
        match kit_value {
            Ok(v) if (v - value).abs() <= TOLERANCE => eprintln!("tech_rules: {name} = {value} ok"),
            Ok(v) => problems.push(format!("{name}: the table has {value}, the kit {v}")),
            Err(e) => problems.push(e),
        }
    }
    assert!(problems.is_empty(), "\n{}", problems.join("\n"));
}

#[test]
fn every_table_name_is_in_the_kit_json() {
    let kit = drc_rules(&read_kit(DRC_JSON)).unwrap_or_else(|e| panic!("{DRC_JSON}: {e}"));
    let missing: Vec<&str> = TABLE.iter().map(|(n, _)| *n).filter(|n| !kit.contains_key(*n)).collect();
    eprintln!("tech_rules: table names missing from the kit: {missing:?}");
    assert!(missing.is_empty(), "the kit's JSON has no rule {missing:?}");
}

/// Rules the generator reads, by kit name, with the constant it reads (in micrometres).
fn generator_rules() -> Vec<(&'static str, f64)> {
    use rules::*;
    let um = |v: i64| v as f64 / 1000.0;
    vec![
        ("grid", um(GRID)),
        ("NW_a", um(NW_A)),
        ("NW_c1", um(NW_C1)),
        ("NW_d1", um(NW_D1)),
        ("NW_e", um(NW_E)),
        ("NW_f", um(NW_F)),
        ("Act_a", um(ACT_A)),
        ("Act_b", um(ACT_B)),
        ("Act_c", um(ACT_C)),
        ("TGO_a", um(TGO_A)),
        ("TGO_b", um(TGO_B)),
        ("TGO_c", um(TGO_C)),
        ("TGO_f", um(TGO_F)),
        ("Gat_a3", um(GAT_A3)),
        ("Gat_a4", um(GAT_A4)),
        ("Gat_b", um(GAT_B)),
        ("Gat_b1", um(GAT_B1)),
        ("Gat_c", um(GAT_C)),
        ("Gat_d", um(GAT_D)),
        ("pSD_c1", um(PSD_C1)),
        ("pSD_d", um(PSD_D)),
        ("pSD_d1", um(PSD_D1)),
        ("pSD_i1", um(PSD_I1)),
        ("pSD_j1", um(PSD_J1)),
        ("Cnt_a", um(CNT_A)),
        ("Cnt_b", um(CNT_B)),
        ("Cnt_c", um(CNT_C)),
        ("Cnt_d", um(CNT_D)),
        ("Cnt_e", um(CNT_E)),
        ("Cnt_f", um(CNT_F)),
        ("Cnt_g2", um(CNT_G2)),
        ("M1_a", um(M1_A)),
        ("M1_b", um(M1_B)),
        ("M1_c1", um(M1_C1)),
        ("M1_d", M1_D as f64 / 1.0e6),
        ("V1_a", um(V1_A)),
        ("V1_b", um(V1_B)),
        ("V1_b1", um(V1_B1)),
        ("V1_c", um(V1_C)),
        ("V1_c1", um(V1_C1)),
        ("Vn_a", um(VN_A)),
        ("Vn_b", um(VN_B)),
        ("Vn_b1", um(VN_B1)),
        ("Vn_b1_nr", VN_B1_NR as f64),
        ("Vn_c", um(VN_C)),
        ("Vn_c1", um(VN_C1)),
        ("Mn_a", um(MN_A)),
        ("Mn_b", um(MN_B)),
        ("Mn_c", um(MN_C)),
        ("Mn_c1", um(MN_C1)),
        ("Mn_d", MN_D as f64 / 1.0e6),
        ("Mn_e", um(MN_E)),
        ("Mn_e_w", um(MN_E_W)),
        ("Mn_e_cr", um(MN_E_CR)),
        ("LU_a", um(LU_A)),
        ("LU_b", um(LU_B)),
        ("NW_b", um(NW_B)),
        ("NW_b1", um(NW_B1)),
        ("NW_d", um(NW_D)),
        ("NW_f1", um(NW_F1)),
        ("Act_e", ACT_E as f64 / 1.0e6),
        ("pSD_b", um(PSD_B)),
        ("pSD_j", um(PSD_J)),
        ("pSD_l", PSD_L as f64 / 1.0e6),
        ("Cnt_b1", um(CNT_B1)),
    ]
}

#[test]
fn generator_rules_are_in_the_table_and_the_kit() {
    let kit = drc_rules(&read_kit(DRC_JSON)).unwrap_or_else(|e| panic!("{DRC_JSON}: {e}"));
    let deck = read_kit(DRC_DECK);
    let mut problems = Vec::new();

    // find names given twice
    for (i, (name, _)) in TABLE.iter().enumerate() {
        if TABLE[..i].iter().any(|(n, _)| n == name) {
            problems.push(format!("{name} appears twice in TABLE"));
        }
    }

    // compare each constant with the table and the kit
    for (name, constant) in generator_rules() {
        let entries: Vec<f64> = TABLE
            .iter()
            .copied()
            .chain(rules::DECK_ONLY.iter().map(|(n, _, v)| (*n, *v)))
            .filter(|(n, _)| *n == name)
            .map(|(_, v)| v)
            .collect();
        match entries.as_slice() {
            [v] if (v - constant).abs() <= TOLERANCE => {}
            [v] => problems.push(format!("{name}: TABLE has {v}, the constant is {constant}")),
            _ => problems.push(format!("{name}: {} entries in TABLE", entries.len())),
        }
        let kit_value = match rules::DECK_ONLY.iter().find(|(n, _, _)| *n == name) {
            Some((_, deck_rule, _)) => deck_value(&deck, deck_rule),
            None => number(&kit, name),
        };
        match kit_value {
            Ok(v) if (v - constant).abs() <= TOLERANCE => {
                eprintln!("tech_rules: {name} constant {constant} ok")
            }
            Ok(v) => problems.push(format!("{name}: the constant is {constant}, the kit {v}")),
            Err(e) => problems.push(e),
        }
    }
    if ketiq::units::GRID != rules::GRID {
        problems.push(format!("units::GRID {} differs from rules::GRID {}", ketiq::units::GRID, rules::GRID));
    }
    assert!(problems.is_empty(), "\n{}", problems.join("\n"));
}

#[test]
fn json_reader_refuses_garbled_input() {
    let good = "{ \"drc_rules\": { \"Act_a\": 0.15, \"LBE_h\": \"No value\", \"M1_d\": 9e-2 } }";
    let rules = drc_rules(good).unwrap();
    assert_eq!(number(&rules, "Act_a"), Ok(0.15));
    assert_eq!(number(&rules, "M1_d"), Ok(0.09));
    assert!(number(&rules, "LBE_h").unwrap_err().contains("not a number"));
    assert!(number(&rules, "Act_A").unwrap_err().contains("no rule Act_A"));
    let garbled = [
        ("empty", ""),
        ("trailing comma", "{\"drc_rules\": {\"a\": 0.1,}}"),
        ("key twice", "{\"drc_rules\": {\"a\": 0.1, \"a\": 0.2}}"),
        ("no drc_rules", "{\"rules\": {\"a\": 0.1}}"),
        ("empty drc_rules", "{\"drc_rules\": {}}"),
        ("bad number", "{\"drc_rules\": {\"a\": 1e}}"),
        ("text after the end", "{\"drc_rules\": {\"a\": 0.1}} x"),
        ("unterminated", "{\"drc_rules\": {\"a\": 0.1"),
        ("unquoted key", "{drc_rules: {}}"),
    ];
    for (case, text) in garbled {
        let result = drc_rules(text);
        eprintln!("tech_rules: garbled JSON, {case}: {result:?}");
        assert!(result.is_err(), "{case} was read as {result:?}");
    }
}

#[test]
fn deck_values_are_read_from_rule_messages() {
    let deck = "end.().output(\"M2.c\", \"Min. Metal2 enclosure of Via1 = 0.005\")\n\
                end.().output(\"M2.c1\", \"Min. Metal2 endcap enclosure of Via1 (For vias ...) = 0.05\")\n";
    assert_eq!(deck_value(deck, "M2.c1"), Ok(0.05));
    assert_eq!(deck_value(deck, "M2.c"), Ok(0.005));
    assert!(deck_value(deck, "M3.c1").is_err());
    assert!(deck_value("end.().output(\"M2.c1\", \"no number\")", "M2.c1").is_err());
    let twice = format!("{deck}{deck}");
    assert!(deck_value(&twice, "M2.c1").is_err());
}

#[test]
fn missing_kit_fails() {
    let unset = kit_path(None, DRC_JSON);
    eprintln!("tech_rules: without PDK_ROOT: {unset:?}");
    assert!(unset.unwrap_err().contains("PDK_ROOT is not set"));
    let missing = kit_path(Some(std::env::temp_dir().join("nokit").into_os_string()), DRC_JSON);
    eprintln!("tech_rules: wrong PDK_ROOT: {missing:?}");
    assert!(missing.unwrap_err().contains("is missing"));
}

// layers

/// Kit layer names in the LVS deck (`activ_drw = get_polygons(1, 0)`, `metal1_text = labels(8, 25)`).
fn layer_map(text: &str) -> Result<BTreeMap<String, (i16, i16)>, String> {
    let mut map = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let Some((name, call)) = line.split_once('=') else { continue };
        let call = call.trim();
        let Some(arguments) = call.strip_prefix("get_polygons(").or_else(|| call.strip_prefix("labels("))
        else {
            continue;
        };
        let name = name.trim();
        let numbers: Vec<Option<i16>> = arguments
            .strip_suffix(')')
            .map(|a| a.split(',').map(|n| n.trim().parse().ok()).collect())
            .unwrap_or_default();
        let &[Some(layer), Some(datatype)] = numbers.as_slice() else {
            return Err(format!("line {}: cannot read '{}'", index + 1, line.trim()));
        };
        if let Some(previous) = map.insert(name.to_string(), (layer, datatype)) {
            if previous != (layer, datatype) {
                return Err(format!(
                    "line {}: {name} is {previous:?} and {:?}",
                    index + 1,
                    (layer, datatype)
                ));
            }
        }
    }
    if map.is_empty() {
        return Err("no layer definitions".into());
    }
    Ok(map)
}

fn kit_layer(map: &BTreeMap<String, (i16, i16)>, name: &str) -> Result<(i16, i16), String> {
    map.get(name).copied().ok_or(format!("the kit's layer map has no {name}"))
}

#[test]
fn layer_numbers_match_the_kit() {
    let map = layer_map(&read_kit(LAYER_MAP)).unwrap_or_else(|e| panic!("{LAYER_MAP}: {e}"));
    let drawn = [
        (Layer::Activ, "activ_drw"),
        (Layer::GatPoly, "gatpoly_drw"),
        (Layer::Cont, "cont_drw"),
        (Layer::NSD, "nsd_drw"),
        (Layer::Metal1, "metal1_drw"),
        (Layer::PSD, "psd_drw"),
        (Layer::Via1, "via1_drw"),
        (Layer::Metal2, "metal2_drw"),
        (Layer::Via2, "via2_drw"),
        (Layer::Metal3, "metal3_drw"),
        (Layer::Via3, "via3_drw"),
        (Layer::Metal4, "metal4_drw"),
        (Layer::Via4, "via4_drw"),
        (Layer::Metal5, "metal5_drw"),
        (Layer::TopVia1, "topvia1_drw"),
        (Layer::TopMetal1, "topmetal1_drw"),
        (Layer::NWell, "nwell_drw"),
        (Layer::ThickGateOx, "thickgateox_drw"),
    ];
    let mut problems = Vec::new();
    for layer in Layer::ALL {
        if !drawn.iter().any(|(l, _)| *l == layer) {
            problems.push(format!("{layer:?} is in Layer::ALL but not checked here"));
        }
    }
    let mut compare = |what: String, ours: Option<(i16, i16)>, name: &str| match (ours, kit_layer(&map, name))
    {
        (Some(a), Ok(b)) if a == b => eprintln!("tech_rules: {what} {}/{} ok", a.0, a.1),
        (ours, Ok(b)) => problems.push(format!("{what} is {ours:?}, the kit's {name} is {}/{}", b.0, b.1)),
        (_, Err(e)) => problems.push(e),
    };
    for (layer, name) in drawn {
        compare(format!("{layer:?}"), Some(layer.gds()), name);
    }
    for (layer, name) in [
        (Layer::Metal1, "metal1"),
        (Layer::Metal2, "metal2"),
        (Layer::Metal3, "metal3"),
        (Layer::Metal4, "metal4"),
        (Layer::Metal5, "metal5"),
        (Layer::TopMetal1, "topmetal1"),
    ] {
        compare(format!("{layer:?} text"), layer.text_gds(), &format!("{name}_text"));
        compare(format!("{layer:?} pin"), layer.pin_gds(), &format!("{name}_pin"));
    }
    assert!(problems.is_empty(), "\n{}", problems.join("\n"));
}

#[test]
fn layer_map_reader_refuses_garbled_lines() {
    let good = "activ_drw = get_polygons(1, 0)\nnsd_drw  = get_polygons(7, 0)\nmetal1_text = labels(8, 25)\nlogger.info(\"x = 1\")\n";
    let map = layer_map(good).unwrap();
    assert_eq!(kit_layer(&map, "nsd_drw"), Ok((7, 0)));
    assert_eq!(kit_layer(&map, "metal1_text"), Ok((8, 25)));
    assert!(kit_layer(&map, "metal2_text").is_err());
    for (case, text) in [
        ("letter for a number", "activ_drw = get_polygons(1, x)"),
        ("one number", "activ_drw = get_polygons(1)"),
        ("unclosed", "activ_drw = get_polygons(1, 0"),
        ("two numbers for one name", "activ_drw = get_polygons(1, 0)\nactiv_drw = get_polygons(2, 0)"),
        ("nothing", "logger.info(\"start\")"),
    ] {
        let result = layer_map(text);
        eprintln!("tech_rules: garbled layer map, {case}: {result:?}");
        assert!(result.is_err(), "{case} was read as {result:?}");
    }
}
