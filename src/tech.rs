// ---------------------------------------------------------------------------
// tech.rs: SKY130 layer map for GDS and Magic
// ---------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::rules;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li1,
    Mcon,
    Met1,
    Nsdm,
    Psdm,
    Hvtp,
    Npc,
    Standardc,
    Pwell,
    Boundary,
}

pub const LAYERS: [Layer; 15] = [
    Layer::Nwell,
    Layer::Diff,
    Layer::Tap,
    Layer::Poly,
    Layer::Licon,
    Layer::Li1,
    Layer::Mcon,
    Layer::Met1,
    Layer::Nsdm,
    Layer::Psdm,
    Layer::Hvtp,
    Layer::Npc,
    Layer::Standardc,
    Layer::Pwell,
    Layer::Boundary,
];

impl Layer {
    // drawing layer and datatype; pwell is not drawn, only labelled
    pub fn gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Nwell     => Some((64, 20)),
            Layer::Diff      => Some((65, 20)),
            Layer::Tap       => Some((65, 44)),
            Layer::Poly      => Some((66, 20)),
            Layer::Licon     => Some((66, 44)),
            Layer::Li1       => Some((67, 20)),
            Layer::Mcon      => Some((67, 44)),
            Layer::Met1      => Some((68, 20)),
            Layer::Nsdm      => Some((93, 44)),
            Layer::Psdm      => Some((94, 20)),
            Layer::Hvtp      => Some((78, 44)),
            Layer::Npc       => Some((95, 20)),
            Layer::Standardc => Some((81, 4)),
            Layer::Pwell     => None,
            Layer::Boundary  => Some((235, 4)),
        }
    }

    // pin purpose and label purpose
    pub fn gds_pin(self) -> Option<((i16, i16), (i16, i16))> {
        match self {
            Layer::Li1   => Some(((67, 16), (67, 5))),
            Layer::Met1  => Some(((68, 16), (68, 5))),
            Layer::Nwell => Some(((64, 16), (64, 5))),
            Layer::Pwell => Some(((122, 16), (64, 59))),
            _ => None,
        }
    }

    pub fn lef_name(self) -> &'static str {
        match self {
            Layer::Li1   => "li1",
            Layer::Mcon  => "mcon",
            Layer::Met1  => "met1",
            Layer::Nwell => "nwell",
            Layer::Pwell => "pwell",
            _ => "",
        }
    }

    // layers of the kit's Magic cifoutput style for drawing, pin and label
    fn kit_names(self) -> (Option<&'static str>, Option<(&'static str, &'static str)>) {
        match self {
            Layer::Nwell     => (Some("NWELL"), Some(("WELLPIN", "WELLTXT"))),
            Layer::Diff      => (Some("DIFF"), None),
            Layer::Tap       => (Some("TAP"), None),
            Layer::Poly      => (Some("POLY"), None),
            Layer::Licon     => (Some("CONT"), None),
            Layer::Li1       => (Some("LI"), Some(("LIPIN", "LITXT"))),
            Layer::Mcon      => (Some("MCON"), None),
            Layer::Met1      => (Some("MET1"), Some(("MET1PIN", "MET1TXT"))),
            Layer::Nsdm      => (Some("NSDM"), None),
            Layer::Psdm      => (Some("PSDM"), None),
            Layer::Hvtp      => (Some("HVTP"), None),
            Layer::Npc       => (Some("NPC"), None),
            Layer::Standardc => (Some("STDCELL"), None),
            Layer::Pwell     => (None, Some(("SUBPIN", "SUBTXT"))),
            Layer::Boundary  => (Some("BOUND"), None),
        }
    }
}

// ---------------------------------------------------------------------------
// Check against the kit
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
struct KitLayer {
    gds:    (i16, i16),
    labels: Option<bool>,
    line:   usize,
}

// Layers of the first cifoutput style, which is the one Magic writes GDS with.
fn kit_layers(path: &Path, text: &str) -> Result<BTreeMap<String, KitLayer>> {
    let statements = rules::statements(text);
    let cif = rules::section(&statements, "cifoutput").ok_or_else(|| Error::new(format!("{}: no cifoutput section", path.display())))?;
    let mut layers: BTreeMap<String, KitLayer> = BTreeMap::new();
    let mut current: Option<(usize, String, Option<bool>)> = None;
    let mut styles = 0;
    for (line, statement) in cif {
        let words: Vec<&str> = statement.split_whitespace().collect();
        match words.first().copied() {
            Some("style") => {
                styles += 1;
                if styles > 1 {
                    break;
                }
            }
            Some("layer") | Some("templayer") if styles == 0 => {
                return Err(Error::at(path, *line, format!("cifoutput {} comes before any style line", words[0])));
            }
            Some("layer") => {
                let name = words.get(1).ok_or_else(|| Error::at(path, *line, "cifoutput layer without a name"))?;
                current = Some((*line, name.to_string(), None));
            }
            Some("templayer") => current = None,
            Some("labels") => {
                if let Some(layer) = current.as_mut() {
                    layer.2 = Some(words.get(2) == Some(&"port"));
                }
            }
            Some("calma") => {
                let Some((start, name, labels)) = current.take() else { continue };
                let numbers: Vec<i16> = words[1..].iter().filter_map(|word| word.parse().ok()).collect();
                if numbers.len() != 2 || words.len() != 3 {
                    return Err(Error::at(path, *line, format!("cannot read '{}' of cifoutput layer {}", statement.trim(), name)));
                }
                let found = KitLayer { gds: (numbers[0], numbers[1]), labels, line: start };
                match layers.get(&name) {
                    Some(known) if known.gds != found.gds => {
                        return Err(Error::at(path, *line, format!("cifoutput layer {} is written as two GDS layers", name)))
                    }
                    Some(_) => {}
                    None => {
                        layers.insert(name, found);
                    }
                }
            }
            _ => {}
        }
    }
    if styles == 0 || layers.is_empty() {
        return Err(Error::new(format!("{}: the cifoutput section holds no style with layers", path.display())));
    }
    Ok(layers)
}

// LEF pin layers of the kit's layer map: name, purposes, GDS layer and datatype on each line.
fn map_pins(path: &Path, text: &str) -> Result<Vec<(String, (i16, i16))>> {
    let mut pins = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let words: Vec<&str> = raw.split_whitespace().collect();
        if words.is_empty() || words[0].starts_with('#') {
            continue;
        }
        let numbers: Vec<i16> = words.iter().skip(2).filter_map(|word| word.parse().ok()).collect();
        if words.len() != 4 || numbers.len() != 2 {
            return Err(Error::at(path, index + 1, format!("cannot read the layer map line '{}'", raw.trim())));
        }
        if words[1].split(',').any(|purpose| purpose == "LEFPIN") {
            pins.push((words[0].to_string(), (numbers[0], numbers[1])));
        }
    }
    Ok(pins)
}

pub fn check_layer_map(tech: (&Path, &str), map: (&Path, &str)) -> Result<()> {
    let kit = kit_layers(tech.0, tech.1)?;
    let pins = map_pins(map.0, map.1)?;
    let lookup = |name: &str| kit.get(name).ok_or_else(|| Error::new(format!("{}: no cifoutput layer {}", tech.0.display(), name)));
    let mut differences = Vec::new();
    for layer in LAYERS {
        let (drawing, marks) = layer.kit_names();
        if let Some(name) = drawing {
            let found = lookup(name)?;
            if layer.gds() != Some(found.gds) {
                differences.push(format!("{:?} drawing is {:?}, the kit writes {} as {:?} (line {})", layer, layer.gds(), name, found.gds, found.line));
            }
        }
        let Some((pin_name, label_name)) = marks else {
            if layer.gds_pin().is_some() {
                differences.push(format!("{:?} has pins but no kit layer to hold them to", layer));
            }
            continue;
        };
        let Some((pin, label)) = layer.gds_pin() else {
            differences.push(format!("{:?} has no pin purpose", layer));
            continue;
        };
        for (what, name, ours, port) in [("pin", pin_name, pin, true), ("label", label_name, label, false)] {
            let found = lookup(name)?;
            if found.labels != Some(port) {
                differences.push(format!("{:?} {}: kit layer {} (line {}) is not a {} layer", layer, what, name, found.line, what));
            } else if found.gds != ours {
                differences.push(format!("{:?} {} is {:?}, the kit writes {} as {:?} (line {})", layer, what, ours, name, found.gds, found.line));
            }
        }
        let lef = layer.lef_name();
        if !pins.iter().any(|(name, pair)| name == lef && *pair == pin) {
            differences.push(format!("{:?} pin {:?} on LEF layer '{}' is not a LEFPIN line of {}", layer, pin, lef, map.0.display()));
        }
    }
    if differences.is_empty() {
        Ok(())
    } else {
        Err(Error::new(format!("layer map differs from the kit:\n  {}", differences.join("\n  "))))
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn kit_file(relative: &str) -> String {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit for the layer map test");
        let path = PathBuf::from(root).join(relative);
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {}", path.display(), error))
    }

    fn check(tech: &str, map: &str) -> Result<()> {
        check_layer_map((Path::new("sky130A.tech"), tech), (Path::new("sky130A.map"), map))
    }

    fn kit() -> (String, String) {
        (kit_file("sky130A/libs.tech/magic/sky130A.tech"), kit_file("sky130A/libs.tech/klayout/tech/sky130A.map"))
    }

    #[test]
    fn every_layer_matches_the_kit() {
        let (tech, map) = kit();
        check(&tech, &map).unwrap();
    }

    // One pair moved in the kit's tech file or layer map must fail by name.
    #[test]
    fn a_moved_layer_fails() {
        let (tech, map) = kit();
        for (in_map, from, to, expected) in [
            (false, "calma 122 16", "calma 122 15", "Pwell pin is (122, 16), the kit writes SUBPIN as (122, 15)"),
            (false, "calma \t66 20", "calma \t66 21", "Poly drawing is Some((66, 20)), the kit writes POLY as (66, 21)"),
            (true, "LEFPIN                   122 16", "LEFPIN                   122 15", "Pwell pin (122, 16) on LEF layer 'pwell'"),
        ] {
            let (tech, map) = if in_map { (tech.clone(), map.replacen(from, to, 1)) } else { (tech.replacen(from, to, 1), map.clone()) };
            let error = check(&tech, &map).expect_err(from);
            assert!(error.message.contains(expected), "{}: {}", from, error);
        }
    }

    #[test]
    fn later_styles_are_not_read() {
        let tech = "cifoutput\nstyle gdsii\n layer LI allli\n calma 67 20\nstyle other\n layer MET1 allm1\n calma 68 20\nend\n";
        let layers = kit_layers(Path::new("x.tech"), tech).unwrap();
        assert!(layers.contains_key("LI"));
        assert!(!layers.contains_key("MET1"));
        let error = check(tech, "").unwrap_err();
        assert!(error.message.contains("no cifoutput layer NWELL"), "{}", error);
    }

    // Without its first style line the kit's layers would be read under no style, and then the next style's too.
    #[test]
    fn layers_before_any_style_fail() {
        let (tech, map) = kit();
        let without = tech.replacen("\nstyle gdsii\n", "\n#style gdsii\n", 1);
        assert_ne!(without, tech);
        let error = check(&without, &map).unwrap_err();
        assert!(error.message.contains("comes before any style line"), "{}", error);
        let error = kit_layers(Path::new("x.tech"), "cifoutput\n layer LI allli\n calma 67 20\nstyle gdsii\nend\n").unwrap_err();
        assert!(error.message.starts_with("x.tech:2: cifoutput layer comes before any style line"), "{}", error);
        let error = kit_layers(Path::new("x.tech"), "cifoutput\n templayer t allli\nstyle gdsii\n layer LI allli\n calma 67 20\nend\n").unwrap_err();
        assert!(error.message.contains("templayer comes before any style line"), "{}", error);
    }

    #[test]
    fn garbled_kit_files_fail() {
        assert!(kit_layers(Path::new("x.tech"), "tech\nend\n").unwrap_err().message.contains("no cifoutput section"));
        assert!(kit_layers(Path::new("x.tech"), "cifoutput\nend\n").unwrap_err().message.contains("no style"));
        let error = kit_layers(Path::new("x.tech"), "cifoutput\nstyle gdsii\n layer LI allli\n calma 67 x\nend\n").unwrap_err();
        assert!(error.message.starts_with("x.tech:4: cannot read 'calma 67 x'"), "{}", error);
        let error = kit_layers(Path::new("x.tech"), "cifoutput\nstyle a\n layer CONT a\n calma 66 44\n layer CONT b\n calma 66 45\nend\n").unwrap_err();
        assert!(error.message.contains("CONT is written as two GDS layers"), "{}", error);
        let error = map_pins(Path::new("x.map"), "li1 LEFPIN 67\n").unwrap_err();
        assert!(error.message.starts_with("x.map:1: cannot read"), "{}", error);
    }
}
