// ---------------------------------------------------------------------------
// cdl.rs: CDL from the xschem netlist
// ---------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::netlist::{self, NFET_MODEL, PFET_MODEL};
use std::path::Path;

// Parameters carried into the CDL; the kit symbols' geometry expressions are dropped.
const KEPT_PARAMETERS: [&str; 2] = ["W", "L"];

pub fn from_xschem(path: &Path, text: &str) -> Result<(String, String)> {
    let lines = netlist::logical_lines(text);
    if !lines.iter().any(|(_, content)| content.trim_start().to_ascii_lowercase().starts_with(".subckt")) {
        let hint = if text.to_ascii_lowercase().contains("**.subckt") { " (only a **.subckt comment; set top_is_subckt 1)" } else { "" };
        return Err(Error::new(format!("{}: no .subckt in the netlist{}", path.display(), hint)));
    }

    let mut name: Option<String> = None;
    let mut ended = false;
    let mut body: Vec<String> = Vec::new();
    let mut pin_info: Option<usize> = None;
    for (line, content) in lines {
        let words = split_words(&content);
        let Some(first) = words.first() else { continue };
        let keyword = first.to_ascii_lowercase();

        if keyword.starts_with('*') {
            if keyword == "*.pininfo" {
                if let Some(first_line) = pin_info {
                    return Err(Error::at(path, line, format!("a second *.PININFO line (the first is line {})", first_line)));
                }
                pin_info = Some(line);
                if name.is_some() && !ended {
                    body.push(content.trim().to_string());
                }
            }
            continue;
        }
        if keyword == ".end" {
            continue;
        }
        if ended {
            return Err(Error::at(path, line, format!("'{}' after .ends; one subcircuit per netlist", first)));
        }

        if keyword == ".subckt" {
            if name.is_some() {
                return Err(Error::at(path, line, "a second .subckt; one subcircuit per netlist"));
            }
            let subckt = words.get(1).ok_or_else(|| Error::at(path, line, ".subckt without a name"))?;
            name = Some(subckt.clone());
            body.push(format!(".SUBCKT {}", words[1..].join(" ")));
        } else if keyword == ".ends" {
            if name.is_none() {
                return Err(Error::at(path, line, ".ends before .subckt"));
            }
            body.push(".ENDS".to_string());
            ended = true;
        } else if keyword.starts_with('x') {
            if name.is_none() {
                return Err(Error::at(path, line, format!("device '{}' outside a subcircuit", first)));
            }
            body.push(device_line(path, line, &words)?);
        } else {
            return Err(Error::at(path, line, format!("unsupported netlist line '{}'", first)));
        }
    }

    let name = name.ok_or_else(|| Error::new(format!("{}: no .subckt in the netlist", path.display())))?;
    if !ended {
        return Err(Error::new(format!("{}: .subckt {} has no .ends", path.display(), name)));
    }

    let mut cdl = format!("* Written by yolt cdl from {}\n", crate::error::file_name(path));
    for line in body {
        cdl.push_str(&line);
        cdl.push('\n');
    }
    Ok((name, cdl))
}

fn device_line(path: &Path, line: usize, words: &[String]) -> Result<String> {
    if words.len() < 6 {
        return Err(Error::at(path, line, format!("device '{}' needs four terminals and a model", words[0])));
    }
    let model = &words[5];
    if model != NFET_MODEL && model != PFET_MODEL {
        return Err(Error::at(path, line, format!("device '{}' uses model '{}', expected {} or {}", words[0], model, NFET_MODEL, PFET_MODEL)));
    }
    let parameters = netlist::parameters(&words[6..]).map_err(|message| Error::at(path, line, format!("device '{}': {}", words[0], message)))?;
    let parameter = |key: &str| parameters.iter().find(|(known, _)| known.eq_ignore_ascii_case(key)).map(|(_, value)| value.as_str());
    let mut kept: Vec<String> = Vec::new();
    for key in KEPT_PARAMETERS {
        let value = parameter(key).ok_or_else(|| Error::at(path, line, format!("device '{}' has no {}", words[0], key)))?;
        netlist::length_nm(value).map_err(|message| Error::at(path, line, format!("device '{}': {} {}", words[0], key, message)))?;
        kept.push(format!("{}={}", key, value));
    }
    for key in ["nf", "mult", "m"] {
        if let Some(value) = parameter(key) {
            if netlist::count(value) != Ok(1) {
                return Err(Error::at(path, line, format!("device '{}' has {}={}; a Yolt device is one finger, once", words[0], key, value)));
            }
        }
    }
    Ok(format!("{} {}", words[..6].join(" "), kept.join(" ")))
}

// Whitespace splits words except inside single quotes, as in ad='int((nf+1)/2) * W/nf * 0.29'.
pub fn split_words(text: &str) -> Vec<String> {
    let mut words = Vec::new();
    let mut word = String::new();
    let mut quoted = false;
    for c in text.chars() {
        if c == '\'' {
            quoted = !quoted;
        }
        if c.is_whitespace() && !quoted {
            if !word.is_empty() {
                words.push(std::mem::take(&mut word));
            }
        } else {
            word.push(c);
        }
    }
    if !word.is_empty() {
        words.push(word);
    }
    words
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const EXPORTED: &str = "** sch_path: /work/main/build/xschem/yolt__inv_1.sch\n\
.subckt yolt__inv_1 A VGND VNB VPB VPWR Y\n\
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O\n\
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'\n\
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1\n\
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'\n\
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1\n\
.ends\n";

    #[test]
    fn writes_cdl_for_an_inverter() {
        let path = Path::new("build/xschem/yolt__inv_1.spice");
        let (name, cdl) = from_xschem(path, EXPORTED).unwrap();
        assert_eq!(name, "yolt__inv_1");
        assert_eq!(
            cdl,
            "* Written by yolt cdl from yolt__inv_1.spice\n\
             .SUBCKT yolt__inv_1 A VGND VNB VPB VPWR Y\n\
             *.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O\n\
             XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15\n\
             XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15\n\
             .ENDS\n"
        );
    }

    #[test]
    fn header_holds_the_file_name_only() {
        let relative = from_xschem(Path::new("build/xschem/yolt__inv_1.spice"), EXPORTED).unwrap().1;
        let absolute = from_xschem(Path::new("/tmp/elsewhere/yolt__inv_1.spice"), EXPORTED).unwrap().1;
        assert_eq!(relative, absolute);
        assert!(relative.starts_with("* Written by yolt cdl from yolt__inv_1.spice\n"), "{}", relative);
    }

    #[test]
    fn refuses_a_netlist_without_subckt() {
        let path = Path::new("build/xschem/yolt__inv_1.spice");
        let text = EXPORTED.replace(".subckt", "**.subckt").replace(".ends", "**.ends") + ".end\n";
        let error = from_xschem(path, &text).unwrap_err();
        assert!(error.message.contains("only a **.subckt comment"), "{}", error);
        let error = from_xschem(path, "** sch_path: x.sch\n**.subckt yolt__inv_1 A Y\n**.ends\n.end\n").unwrap_err();
        assert!(error.message.contains("no .subckt"), "{}", error);
        assert!(from_xschem(path, "").is_err());
    }

    #[test]
    fn keeps_quoted_words_whole() {
        assert_eq!(split_words("X a='1 + 2' b=3"), ["X", "a='1 + 2'", "b=3"]);
    }
}
