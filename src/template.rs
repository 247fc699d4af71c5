// ---------------------------------------------------------------------------
// template.rs: the yolt12t row template
// ---------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::rules::Rules;
use std::collections::BTreeMap;
use std::path::Path;

pub const SITE_NAME: &str = "yolt12t";

// Fixed by the row: site, tracks, rails and pin grid
const FIXED: &[(&str, i64)] = &[
    ("site_width",    460),
    ("height",        4080),
    ("tracks",        12),
    ("rail_width",    480),
    ("pin_x0",        230),
    ("pin_x_pitch",   460),
    ("pin_y0",        170),
    ("pin_y_pitch",   340),
];

#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub value: i64,
    pub rule: String,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Template {
    pub fixed: BTreeMap<String, i64>,
    pub rules: BTreeMap<String, Entry>,
    pub derived: BTreeMap<String, Entry>,
}

impl Template {
    // A fixed, derived or rule value by name
    pub fn value(&self, name: &str) -> Option<i64> {
        self.fixed
            .get(name)
            .copied()
            .or_else(|| self.derived.get(name).map(|entry| entry.value))
            .or_else(|| self.rules.get(name).map(|entry| entry.value))
    }

    // Loading checks every key, so a missing one here is a bug of the caller.
    pub fn get(&self, name: &str) -> i64 {
        self.value(name).unwrap_or_else(|| panic!("template has no value {}", name))
    }

    // Routing nodes: half a site across, half a track up.
    pub fn node_x(&self) -> i64 {
        self.get("pin_x_pitch") / 2
    }

    pub fn node_y(&self) -> i64 {
        self.get("pin_y_pitch") / 2
    }

    pub fn y_of(&self, row: i64) -> i64 {
        row * self.node_y()
    }

    pub fn height(&self) -> i64 {
        self.get("height")
    }

    pub fn site_width(&self) -> i64 {
        self.get("site_width")
    }
}

// ---------------------------------------------------------------------------
// Derivation
// ---------------------------------------------------------------------------

fn round_up(value: i64, grid: i64) -> i64 {
    (value + grid - 1).div_euclid(grid) * grid
}

pub fn derive(rules: &Rules) -> Result<Template> {
    let mut template = Template::default();
    for (name, value) in FIXED {
        template.fixed.insert(name.to_string(), *value);
    }
    for (name, rule) in &rules.rules {
        template.rules.insert(name.clone(), Entry { value: rule.value, rule: rule.source.clone() });
    }

    let r = |name: &str| rules.value(name);
    let height = template.get("height");
    let node_y = template.node_y();
    let site = template.get("site_width");
    let y = |row: i64| row * node_y;
    let licon_half = r("licon_width") / 2;
    let end = r("licon_diff_enclosure_end");
    let mut derived: Vec<(&str, i64, String)> = Vec::new();

    let pitch = r("licon_width") + r("licon_spacing");
    if pitch != 2 * node_y {
        return Err(Error::new(format!("contact pitch {} nm (licon.1 + licon.2) is not the track pitch {} nm", pitch, 2 * node_y)));
    }
    derived.push(("contact_pitch", pitch, "licon.1 + licon.2".into()));

    let side = round_up(r("diff_spacing"), 2 * 5) / 2;
    derived.push(("diff_side_margin", side, "diff/tap.3 / 2".into()));

    // n row: poly end caps of flipped rows keep poly.2 apart
    let nrow_bottom = (r("poly_endcap") + round_up(r("poly_spacing"), 10) / 2).max(side);
    derived.push(("nrow_bottom", nrow_bottom, "poly.8 + poly.2 / 2".into()));
    let rail_li_half = r("li_width") / 2;
    let mut low = 1;
    while y(low) - r("li_width") / 2 - rail_li_half < r("li_spacing") || y(low) - licon_half - end < nrow_bottom {
        low += 1;
    }
    derived.push(("n_contact_low", low, "li.3 + licon.5c".into()));

    // gate contact rows, one each side of the middle, poly pads apart by poly.2
    let pad = r("licon_width") + 2 * r("licon_poly_enclosure_end");
    let steps = round_up(pad + r("poly_spacing"), node_y) / node_y;
    let steps = steps + steps % 2;
    let middle = height / node_y / 2;
    let gate_n = middle - steps / 2;
    let gate_p = middle + steps / 2;
    derived.push(("gate_contact_n", gate_n, "licon.8a + poly.2".into()));
    derived.push(("gate_contact_p", gate_p, "licon.8a + poly.2".into()));

    // contact rows: a stack's li1 runs one node past its last contact and keeps li.3 from the gate pad's li1
    let li_half = r("li_width") / 2;
    let pad_li_low = y(gate_n - 1) - li_half;
    let pad_li_high = y(gate_p + 1) + li_half;
    let mut high = low;
    while y(high + 2) + li_half + r("li_spacing") <= pad_li_low {
        high += 1;
    }
    derived.push(("n_contact_high", high, "li.3".into()));

    // diffusion rows reach the gate pads' licon.14 and poly.4 (n) or licon.9 + psdm.5a (p) limits
    let pad_licon_low = y(gate_n) - licon_half;
    let pad_poly_low = pad_licon_low - r("licon_poly_enclosure_end");
    let nrow_top = (pad_licon_low - r("poly_licon_diff_spacing")).min(pad_poly_low - r("poly_diff_spacing"));
    if y(high) + licon_half + end > nrow_top {
        return Err(Error::new("the top n contact row does not fit under licon.14 from the gate pad"));
    }
    derived.push(("nrow_top", nrow_top, "licon.14".into()));

    let mut p_low = gate_p + 1;
    while y(p_low - 1) - li_half - r("li_spacing") < pad_li_high {
        p_low += 1;
    }
    derived.push(("p_contact_low", p_low, "li.3".into()));
    let pad_licon_high = y(gate_p) + licon_half;
    let pad_poly_high = pad_licon_high + r("licon_poly_enclosure_end");
    let prow_bottom = (pad_licon_high + r("poly_licon_pdiff_spacing")).max(pad_poly_high + r("poly_diff_spacing"));
    if y(p_low) - licon_half - end < prow_bottom {
        return Err(Error::new("the bottom p contact row does not fit over licon.9 + psdm.5a from the gate pad"));
    }
    let prow_top = height - nrow_bottom;
    let mut p_high = p_low;
    while y(p_high + 1) + licon_half + end <= prow_top {
        p_high += 1;
    }
    derived.push(("p_contact_high", p_high, "licon.5c".into()));
    derived.push(("prow_bottom", prow_bottom, "licon.9 + psdm.5a".into()));
    derived.push(("prow_top", prow_top, "poly.8 + poly.2 / 2".into()));

    // wells and implants
    let nwell_bottom = nrow_top + r("ndiff_nwell_spacing");
    if nwell_bottom + r("nwell_pdiff_enclosure") > prow_bottom {
        return Err(Error::new("the n-well edge cannot meet both diff/tap.9 and diff/tap.8"));
    }
    derived.push(("nwell_bottom", nwell_bottom, "diff/tap.9".into()));
    derived.push(("nwell_overhang", round_up((r("nwell_width") - site).max(0), 10) / 2, "nwell.1".into()));
    // implants: bands reach half their width past the row edge so that flipped rows merge
    let implant = r("implant_enclosure");
    let overhang = round_up(r("implant_width"), 10) / 2;
    derived.push(("implant_overhang", overhang, "cifoutput NSDM bridge / 2".into()));
    let nsdm_top = nrow_top + implant;
    let psdm_bottom = prow_bottom - implant;
    derived.push(("nsdm_top", nsdm_top, "cifoutput NSDM bloat".into()));
    derived.push(("psdm_bottom", psdm_bottom, "cifoutput PSDM bloat".into()));
    derived.push(("hvtp_bottom", prow_bottom - r("hvtp_gate_enclosure"), "cifoutput HVTP grow".into()));
    let npc_bottom = y(gate_n) - licon_half - r("npc_licon_enclosure");
    let npc_top = y(gate_p) + licon_half + r("npc_licon_enclosure");
    if y(high) + licon_half + r("npc_diff_contact_spacing") > npc_bottom
        || y(p_low) - licon_half - r("npc_diff_contact_spacing") < npc_top
    {
        return Err(Error::new("the npc band reaches a diffusion contact"));
    }
    derived.push(("npc_bottom", npc_bottom, "cifoutput NPC grow".into()));
    derived.push(("npc_top", npc_top, "cifoutput NPC grow".into()));

    // tap cell: each tap in its own implant, clear of the rail bands and the neighbours' nsdm
    let tap_end = r("licon_tap_enclosure_end");
    let mut ptap_row = low;
    while y(ptap_row) - licon_half - tap_end < overhang + implant {
        ptap_row += 1;
    }
    let ptap_bottom = y(ptap_row) - licon_half - tap_end;
    let ptap_top = y(ptap_row + 2) + licon_half + tap_end;
    if ptap_top + r("ptap_nwell_spacing") > nwell_bottom || ptap_top + implant + r("implant_width") > psdm_bottom {
        return Err(Error::new("the p-tap cannot clear the n-well (diff/tap.11) and the p rows"));
    }
    derived.push(("ptap_row", ptap_row, "licon.7 + cifoutput PSDM bloat".into()));
    derived.push(("ptap_bottom", ptap_bottom, "licon.7".into()));
    derived.push(("ptap_top", ptap_top, "licon.7".into()));
    let mut ntap_row = height / node_y;
    while y(ntap_row) + licon_half + tap_end > height - overhang - implant {
        ntap_row -= 1;
    }
    let ntap_top = y(ntap_row) + licon_half + tap_end;
    let ntap_bottom = y(ntap_row - 2) - licon_half - tap_end;
    if ntap_bottom - implant < nsdm_top + r("implant_width") {
        return Err(Error::new("the n-tap implant comes within cifoutput NSDM bridge of the n rows"));
    }
    if ntap_bottom - nwell_bottom < r("nwell_ntap_enclosure") {
        return Err(Error::new("the n-tap is not enclosed by the n-well (diff/tap.10)"));
    }
    derived.push(("ntap_row", ntap_row, "licon.7 + cifoutput NSDM bloat".into()));
    derived.push(("ntap_bottom", ntap_bottom, "licon.7".into()));
    derived.push(("ntap_top", ntap_top, "licon.7".into()));
    derived.push(("max_tap_distance", r("tap_distance"), "LU.2".into()));

    for (name, value, rule) in derived {
        template.derived.insert(name.to_string(), Entry { value, rule });
    }
    Ok(template)
}

// ---------------------------------------------------------------------------
// File form
// ---------------------------------------------------------------------------

// Counts and row numbers stay integers, lengths are written in micrometres.
fn is_count(name: &str) -> bool {
    name == "tracks" || name.starts_with("n_contact") || name.starts_with("p_contact") || name.starts_with("gate_contact") || name.ends_with("tap_row")
}

fn format_value(name: &str, value: i64) -> String {
    if name.ends_with("_area") {
        format!("{:.4}", value as f64 / 1e6)
    } else if is_count(name) {
        format!("{}", value)
    } else {
        format!("{:.3}", value as f64 / 1000.0)
    }
}

pub fn to_text(template: &Template, tech: &str) -> String {
    let mut text = String::new();
    text.push_str("# Written by yolt template --write; rules read from ");
    text.push_str(tech);
    text.push_str("\n# Lengths in um, areas in um2. Row numbers count half tracks (0.17 um) from the cell's bottom edge.\n\n");
    text.push_str(&format!("site = \"{}\"\n\n[fixed]\n", SITE_NAME));
    for (name, value) in &template.fixed {
        text.push_str(&format!("{:<26}= {}\n", name, format_value(name, *value)));
    }
    for (heading, entries) in [("rules", &template.rules), ("derived", &template.derived)] {
        text.push_str(&format!("\n[{}]\n", heading));
        for (name, entry) in entries {
            text.push_str(&format!(
                "{:<26}= {{ value = {:<7}, rule = \"{}\" }}\n",
                name,
                format_value(name, entry.value),
                entry.rule
            ));
        }
    }
    text
}

#[derive(serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct FileEntry {
    value: toml::Value,
    rule: String,
}

#[derive(serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct FileForm {
    site: String,
    fixed: BTreeMap<String, toml::Value>,
    rules: BTreeMap<String, FileEntry>,
    derived: BTreeMap<String, FileEntry>,
}

fn read_value(path: &Path, name: &str, value: &toml::Value) -> Result<i64> {
    match value {
        toml::Value::Integer(count) if is_count(name) => Ok(*count),
        toml::Value::Float(square) if name.ends_with("_area") => Ok((square * 1e6).round() as i64),
        toml::Value::Float(micrometres) if !is_count(name) => Ok((micrometres * 1000.0).round() as i64),
        _ => Err(Error::new(format!("{}: value of {} has the wrong type", path.display(), name))),
    }
}

pub fn parse(path: &Path, text: &str) -> Result<Template> {
    let form: FileForm = toml::from_str(text).map_err(|error| Error::new(format!("{}: {}", path.display(), error)))?;
    if form.site != SITE_NAME {
        return Err(Error::new(format!("{}: site is '{}', expected {}", path.display(), form.site, SITE_NAME)));
    }
    let mut template = Template::default();
    for (name, value) in &form.fixed {
        template.fixed.insert(name.clone(), read_value(path, name, value)?);
    }
    for (name, entry) in &form.rules {
        template.rules.insert(name.clone(), Entry { value: read_value(path, name, &entry.value)?, rule: entry.rule.clone() });
    }
    for (name, entry) in &form.derived {
        template.derived.insert(name.clone(), Entry { value: read_value(path, name, &entry.value)?, rule: entry.rule.clone() });
    }
    for (name, _) in FIXED {
        if !template.fixed.contains_key(*name) {
            return Err(Error::new(format!("{}: fixed value {} is missing", path.display(), name)));
        }
    }
    check_derivation(path, &template)?;
    Ok(template)
}

// The derived values on file must follow from the rules on file, so that a wrong or missing key fails by name.
fn check_derivation(path: &Path, template: &Template) -> Result<()> {
    let mut rules = Rules::default();
    for name in crate::rules::names() {
        let entry = template
            .rules
            .get(name)
            .ok_or_else(|| Error::new(format!("{}: rules.{} is missing", path.display(), name)))?;
        rules.rules.insert(name.to_string(), crate::rules::Rule { value: entry.value, source: entry.rule.clone() });
    }
    let derived = derive(&rules).map_err(|error| Error::new(format!("{}: {}", path.display(), error)))?;
    let differences = compare(template, &derived);
    if differences.is_empty() {
        Ok(())
    } else {
        Err(Error::new(format!("{}: the template does not follow from its rules:\n  {}", path.display(), differences.join("\n  "))))
    }
}

pub fn load(path: &Path) -> Result<Template> {
    let text = crate::error::read_text(path)?;
    parse(path, &text)
}

// Differences between a template on file and one derived afresh, each naming its rule.
pub fn compare(on_file: &Template, derived: &Template) -> Vec<String> {
    let mut differences = Vec::new();
    for (name, value) in &derived.fixed {
        match on_file.fixed.get(name) {
            Some(found) if found == value => {}
            Some(found) => differences.push(format!("{}: file has {}, the row fixes {}", name, found, value)),
            None => differences.push(format!("{}: missing from the file", name)),
        }
    }
    for (heading, theirs, ours) in [("rules", &on_file.rules, &derived.rules), ("derived", &on_file.derived, &derived.derived)] {
        for (name, entry) in ours {
            match theirs.get(name) {
                Some(found) if found == entry => {}
                Some(found) => differences.push(format!(
                    "{}.{}: file has {} ({}), rule {} gives {}",
                    heading,
                    name,
                    format_value(name, found.value),
                    found.rule,
                    entry.rule,
                    format_value(name, entry.value)
                )),
                None => differences.push(format!("{}.{}: missing from the file (rule {})", heading, name, entry.rule)),
            }
        }
        for name in theirs.keys() {
            if !ours.contains_key(name) {
                differences.push(format!("{}.{}: not derived from any rule", heading, name));
            }
        }
    }
    for name in on_file.fixed.keys() {
        if !derived.fixed.contains_key(name) {
            differences.push(format!("fixed.{}: unknown", name));
        }
    }
    differences
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn kit_template() -> Template {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the template tests");
        let tech = PathBuf::from(root).join("sky130A/libs.tech/magic/sky130A.tech");
        derive(&crate::rules::read_rules(&tech).unwrap()).unwrap()
    }

    #[test]
    fn written_template_reads_back() {
        let template = kit_template();
        let text = to_text(&template, "kit");
        let read = parse(Path::new("t.toml"), &text).unwrap();
        assert!(compare(&read, &template).is_empty());
    }

    #[test]
    fn value_moved_one_grid_step_names_its_rule() {
        let template = kit_template();
        for step in [5, -5] {
            let mut moved = template.clone();
            moved.derived.get_mut("nwell_bottom").unwrap().value += step;
            let differences = compare(&moved, &template);
            assert_eq!(differences.len(), 1);
            assert!(differences[0].contains("nwell_bottom") && differences[0].contains("diff/tap.9"), "{}", differences[0]);
        }
    }

    #[test]
    fn garbled_and_incomplete_files_fail() {
        assert!(parse(Path::new("t.toml"), "site = ").is_err());
        assert!(parse(Path::new("t.toml"), "site = \"nokit\"\n[fixed]\n[rules]\n[derived]\n").is_err());
        let text = to_text(&kit_template(), "kit").replace("height                    = 4.080\n", "");
        assert!(parse(Path::new("t.toml"), &text).is_err());
        assert!(crate::rules::read_rules(Path::new("/nonexistent/nokit.tech")).is_err());
    }
}
