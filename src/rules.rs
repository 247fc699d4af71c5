// ---------------------------------------------------------------------------
// rules.rs: design rules read from Magic's technology file
// ---------------------------------------------------------------------------

use crate::error::{Error, Result};
use std::collections::BTreeMap;
use std::path::Path;

// name, rule tag in the DRC message, text the message must hold
const DRC_RULES: &[(&str, &str, &str)] = &[
    ("diff_spacing",              "diff/tap.3",       "Diffusion spacing <"),
    ("ndiff_nwell_spacing",       "diff/tap.9",       "N-Diffusion spacing to N-well"),
    ("nwell_pdiff_enclosure",     "diff/tap.8",       "N-well overlap of P-Diffusion"),
    ("nwell_ntap_enclosure",      "diff/tap.10",      "N-well overlap of N-tap"),
    ("ptap_nwell_spacing",        "diff/tap.11",      "P-tap spacing to N-well"),
    ("nwell_width",               "nwell.1",          "N-well width"),
    ("licon_width",               "licon.1",          "N-diffusion contact width"),
    ("licon_spacing",             "licon.2",          "Diffusion contact spacing"),
    ("licon_diff_enclosure",      "licon.5a",         "N-diffusion overlap of N-diffusion contact"),
    ("licon_diff_enclosure_end",  "licon.5c",         "N-diffusion overlap of N-diffusion contact"),
    ("licon_tap_enclosure_end",   "licon.7",          "P-tap overlap of P-tap contact"),
    ("licon_poly_enclosure",      "licon.8",          "poly overlap of poly contact"),
    ("licon_poly_enclosure_end",  "licon.8a",         "poly overlap of poly contact"),
    ("poly_licon_diff_spacing",   "licon.14",         "poly contact spacing to diffusion"),
    ("poly_licon_pdiff_spacing",  "licon.9 + psdm.5a", "poly contact spacing to P-diffusion"),
    ("licon_gate_spacing",        "licon.11",         "standard cell gate"),
    ("poly_width",                "poly.1a",          "poly width"),
    ("poly_spacing",              "poly.2",           "poly spacing <"),
    ("poly_diff_spacing",         "poly.4",           "poly spacing to Diffusion"),
    ("poly_endcap",               "poly.8",           "poly overhang of transistor"),
    ("diff_overhang",             "poly.7",           "N-Diffusion overhang of nFET"),
    ("li_width",                  "li.1",             "Local interconnect width"),
    ("li_spacing",                "li.3",             "Local interconnect spacing"),
    ("li_licon_enclosure_end",    "li.5",             "overlap of diffusion contact"),
    ("li_area",                   "li.6",             "Local interconnect minimum area"),
    ("mcon_width",                "mcon.1",           "mcon.width"),
    ("mcon_spacing",              "mcon.2",           "mcon.spacing"),
    ("met1_mcon_enclosure",       "met1.4",           "Metal1 overlap of local interconnect contact"),
    ("met1_mcon_enclosure_end",   "met1.5",           "Metal1 overlap of local interconnect contact"),
    ("met1_width",                "met1.1",           "Metal1 width"),
    ("met1_spacing",              "met1.2",           "Metal1 spacing"),
    ("met1_area",                 "met1.6",           "Metal1 minimum area"),
];

// name, templayer or layer line, operation whose first number is taken
const CIF_RULES: &[(&str, &str, &str)] = &[
    ("implant_enclosure",         "templayer baseNSDM", "bloat-or allnactivenontap"),
    ("implant_width",             "templayer extendNSDM", "bridge"),
    ("hvtp_gate_enclosure",       "layer HVTP",         "grow"),
    ("npc_licon_enclosure",       "layer NPC pc",       "grow"),
    ("npc_diff_contact_spacing",  "templayer diffcutarea", "grow"),
];

#[derive(Debug, Clone, PartialEq)]
pub struct Rule {
    pub value: i64,
    pub source: String,
}

#[derive(Debug, Clone, Default)]
pub struct Rules {
    pub rules: BTreeMap<String, Rule>,
}

// Every rule that the template derives from, by name.
pub fn names() -> Vec<&'static str> {
    let mut names: Vec<&'static str> = DRC_RULES.iter().map(|(name, _, _)| *name).collect();
    names.extend(CIF_RULES.iter().map(|(name, _, _)| *name));
    names.push("tap_distance");
    names
}

impl Rules {
    pub fn value(&self, name: &str) -> i64 {
        self.rules.get(name).map(|rule| rule.value).unwrap_or_else(|| panic!("rule {} was not read", name))
    }
}

pub fn read_rules(path: &Path) -> Result<Rules> {
    let text = crate::error::read_text(path)?;
    parse_rules(path, &text)
}

pub fn parse_rules(path: &Path, text: &str) -> Result<Rules> {
    let statements = statements(text);
    let drc = section(&statements, "drc").ok_or_else(|| Error::new(format!("{}: no drc section", path.display())))?;
    let cif = section(&statements, "cifoutput").ok_or_else(|| Error::new(format!("{}: no cifoutput section", path.display())))?;
    let mut rules = Rules::default();

    for (name, tag, message) in DRC_RULES {
        let wanted = format!("({})", tag);
        let found = drc.iter().find(|(_, statement)| statement.contains(&wanted) && statement.contains(message));
        let (line, statement) = found.ok_or_else(|| Error::new(format!("{}: no rule {} ({})", path.display(), tag, message)))?;
        let value = rule_value(statement).ok_or_else(|| Error::at(path, *line, format!("cannot read a value for rule {}", tag)))?;
        rules.rules.insert(name.to_string(), Rule { value, source: tag.to_string() });
    }

    for (name, heading, operation) in CIF_RULES {
        let start = cif
            .iter()
            .position(|(_, statement)| {
                let words: Vec<&str> = statement.split_whitespace().collect();
                let wanted: Vec<&str> = heading.split_whitespace().collect();
                words.len() >= wanted.len() && words[..wanted.len()] == wanted[..]
            })
            .ok_or_else(|| Error::new(format!("{}: no cifoutput '{}'", path.display(), heading)))?;
        let mut value = None;
        for (line, statement) in &cif[start + 1..] {
            let words: Vec<&str> = statement.split_whitespace().collect();
            if words.first() == Some(&"layer") || words.first() == Some(&"templayer") {
                break;
            }
            if statement.trim_start().starts_with(operation) {
                let number = words.iter().find_map(|word| word.parse::<i64>().ok());
                value = Some(number.ok_or_else(|| Error::at(path, *line, format!("cannot read '{}'", operation)))?);
                break;
            }
        }
        let value = value.ok_or_else(|| Error::new(format!("{}: '{}' has no '{}'", path.display(), heading, operation)))?;
        rules.rules.insert(name.to_string(), Rule { value, source: format!("cifoutput {} {}", heading, operation) });
    }

    let latchup = drc
        .iter()
        .find(|(_, statement)| statement.contains("(LU.2)"))
        .ok_or_else(|| Error::new(format!("{}: no rule LU.2", path.display())))?;
    let value = latchup_distance(&latchup.1).ok_or_else(|| Error::at(path, latchup.0, "cannot read the LU.2 distance"))?;
    rules.rules.insert("tap_distance".to_string(), Rule { value, source: "LU.2".to_string() });
    Ok(rules)
}

// Statements with backslash continuations joined, each with its first line.
pub fn statements(text: &str) -> Vec<(usize, String)> {
    let mut joined: Vec<(usize, String)> = Vec::new();
    let mut open = false;
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim_end();
        let (body, continues) = match line.strip_suffix('\\') {
            Some(body) => (body, true),
            None => (line, false),
        };
        if open {
            let last = joined.last_mut().unwrap();
            last.1.push(' ');
            last.1.push_str(body.trim());
        } else {
            joined.push((index + 1, body.to_string()));
        }
        open = continues;
    }
    joined
}

// A section runs from its keyword at the start of a line to the next line reading 'end'.
pub fn section<'a>(statements: &'a [(usize, String)], keyword: &str) -> Option<&'a [(usize, String)]> {
    let start = statements.iter().position(|(_, line)| line.trim_end() == keyword && !line.starts_with(' '))?;
    let length = statements[start..].iter().position(|(_, line)| line.trim_end() == "end")?;
    Some(&statements[start + 1..start + length])
}

fn rule_value(statement: &str) -> Option<i64> {
    let head = statement.split('"').next()?;
    let words: Vec<&str> = head.split_whitespace().collect();
    let numbers: Vec<i64> = words.iter().filter_map(|word| word.parse::<i64>().ok()).collect();
    if words.first() == Some(&"area") {
        numbers.first().copied()
    } else {
        numbers.last().copied()
    }
}

fn latchup_distance(statement: &str) -> Option<i64> {
    let message = statement.split('"').nth(1)?;
    let after = message.split('<').nth(1)?.trim();
    let number: String = after.chars().take_while(|c| c.is_ascii_digit() || *c == '.').collect();
    let micrometres: f64 = number.parse().ok()?;
    Some((micrometres * 1000.0).round() as i64)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn values_from_statements() {
        assert_eq!(rule_value(" spacing *ndiff allnwell 340 touching_illegal \"N-Diffusion spacing (diff/tap.9)\""), Some(340));
        assert_eq!(rule_value(" area allli,*obsli 56100 170 \"Local interconnect minimum area < %a (li.6)\""), Some(56100));
        assert_eq!(latchup_distance("cifmaxwidth ptap_missing 0 bend_illegal \"N-diff distance to P-tap must be < 15.0um (LU.2)\""), Some(15000));
    }

    #[test]
    fn continuation_lines_join() {
        let joined = statements("drc\n spacing a b 270 touching_ok \\\n\t\"Diffusion spacing < %d (diff/tap.3)\"\nend\n");
        assert_eq!(joined.len(), 3);
        assert!(joined[1].1.contains("(diff/tap.3)"));
    }

    #[test]
    fn missing_sections_fail() {
        assert!(parse_rules(Path::new("x.tech"), "tech\nend\n").is_err());
    }
}
