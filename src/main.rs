// ---------------------------------------------------------------------------
// main.rs: yolt command line
// ---------------------------------------------------------------------------

mod cdl;
mod char;
mod error;
mod gds;
mod geom;
mod invariants;
mod layout;
mod lef;
mod mag;
mod netlist;
mod rules;
mod sch;
mod tech;
mod template;

use error::{Error, Result};
use std::path::{Path, PathBuf};

const USAGE: &str = "usage:
  yolt template --write | --check  [--tech FILE] [--template FILE] [--map FILE]
  yolt sch  CELL.sp ... [--out DIR]          xschem schematic into DIR/yolt__NAME.sch
  yolt cell CELL.sp ... [--out DIR] [--template FILE] [--report]
                                             GDS into DIR/gds, .mag and LEF into DIR/views; --report
                                             prints each cell's sites, routing passes and build time
  yolt site [--out DIR] [--template FILE]    the yolt12t SITE LEF
  yolt cdl  NETLIST.spice ... [--out DIR]    CDL from xschem netlists
  yolt check-netlist CELL.sp NETLIST.spice   the reference netlist holds the cell's ports, pin directions
                                             and devices
  yolt invariants CELL.sp ... [--build DIR] [--bench DECK ...] [--pending FILE] [--template FILE]
                                             pin case, net names, folding, width floors, cell edges, GDS
                                             units and probe labels of the views built under DIR; findings
                                             under a pending row are printed as open
  yolt same-files DIR DIR                    two builds are byte-identical
  yolt calibrate NETLIST.spice [-j N] [--runs DIR] [--out FILE --commit TEXT] [--bench]
                                             the reference inverter over five process corners and three
                                             temperatures; --bench times one session per corner against
                                             one ngspice per pair
  yolt char CELL.sp ... [--limits FILE] [--corners NAME,NAME] [--extracted DIR] [--lef DIR] [--out DIR]
            [--runs DIR] [-j N]           Liberty of each corner into DIR/lib/CORNER/yolt12t.lib and Verilog
                                             from the tt corner into DIR/verilog
  yolt datasheet CELL.sp --kit KITCELL --out PAGE.md --commit TEXT [--picture FILE] [--limits FILE]
            [--corners NAME,NAME] [--extracted DIR] [--kit-extracted DIR] [--lef DIR] [--kit-lef FILE]
            [--kit-lib FILE] [--runs DIR] [-j N]
                                             the cell's page beside the kit cell, both simulated in one
                                             ngspice session per corner; the kit cell is read from
                                             DIR/kit of --extracted unless --kit-extracted is given
  yolt extraction CELL.sp KITCELL [--kit-netlist FILE]
                                             the parasitics of a datasheet pair: rc where both cells hold
                                             a MOS device, c otherwise";

const DEFAULT_TEMPLATE: &str = "template/yolt12t.toml";

struct Arguments {
    positional: Vec<String>,
    options: Vec<(String, Option<String>)>,
}

impl Arguments {
    fn parse(words: &[String], flags: &[&str], valued: &[&str]) -> Result<Arguments> {
        let mut positional = Vec::new();
        let mut options = Vec::new();
        let mut index = 0;
        while index < words.len() {
            let word = &words[index];
            if flags.contains(&word.as_str()) {
                options.push((word.clone(), None));
            } else if valued.contains(&word.as_str()) {
                let value = words.get(index + 1).ok_or_else(|| Error::new(format!("{} needs a value", word)))?;
                options.push((word.clone(), Some(value.clone())));
                index += 1;
            } else if word.starts_with("--") {
                return Err(Error::new(format!("unknown option {}\n{}", word, USAGE)));
            } else {
                positional.push(word.clone());
            }
            index += 1;
        }
        Ok(Arguments { positional, options })
    }

    fn flag(&self, name: &str) -> bool {
        self.options.iter().any(|(option, _)| option == name)
    }

    fn value(&self, name: &str) -> Option<String> {
        self.options.iter().rev().find(|(option, _)| option == name).and_then(|(_, value)| value.clone())
    }
}

pub fn pdk_root() -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").ok().filter(|root| !root.is_empty()).ok_or_else(|| Error::new("PDK_ROOT is not set"))?;
    let root = PathBuf::from(root);
    if !root.join("sky130A").is_dir() {
        return Err(Error::new(format!("{}: no sky130A kit here", root.display())));
    }
    Ok(root)
}

fn default_tech() -> Result<PathBuf> {
    let path = pdk_root()?.join("sky130A/libs.tech/magic/sky130A.tech");
    if !path.is_file() {
        return Err(Error::new(format!("{}: missing kit file", path.display())));
    }
    Ok(path)
}

fn main() {
    let words: Vec<String> = std::env::args().skip(1).collect();
    if let Err(error) = run(&words) {
        eprintln!("yolt: {}", error);
        std::process::exit(1);
    }
}

fn run(words: &[String]) -> Result<()> {
    let command = words.first().ok_or_else(|| Error::new(USAGE))?;
    let rest = &words[1..];
    match command.as_str() {
        "template" => command_template(rest),
        "sch" => command_sch(rest),
        "cell" => command_cell(rest),
        "site" => command_site(rest),
        "cdl" => command_cdl(rest),
        "check-netlist" => sch::command_check_netlist(rest),
        "invariants" => invariants::command_invariants(rest),
        "same-files" => invariants::command_same_files(rest),
        "calibrate" => command_calibrate(rest),
        "char" => command_char(rest),
        "datasheet" => command_datasheet(rest),
        "extraction" => command_extraction(rest),
        "help" | "--help" | "-h" => {
            println!("{}", USAGE);
            Ok(())
        }
        other => Err(Error::new(format!("unknown command '{}'\n{}", other, USAGE))),
    }
}

// ---------------------------------------------------------------------------
// Commands
// ---------------------------------------------------------------------------

fn command_template(words: &[String]) -> Result<()> {
    let arguments = Arguments::parse(words, &["--write", "--check"], &["--tech", "--template", "--map"])?;
    let tech = match arguments.value("--tech") {
        Some(path) => PathBuf::from(path),
        None => default_tech()?,
    };
    let path = PathBuf::from(arguments.value("--template").unwrap_or_else(|| DEFAULT_TEMPLATE.to_string()));
    let rules = rules::read_rules(&tech)?;
    let derived = template::derive(&rules)?;
    let tech_name = tech_label(&tech);
    if arguments.flag("--write") {
        error::write_file(&path, template::to_text(&derived, &tech_name).as_bytes())?;
        println!("wrote {}", path.display());
        Ok(())
    } else if arguments.flag("--check") {
        let on_file = template::load(&path)?;
        let differences = template::compare(&on_file, &derived);
        if !differences.is_empty() {
            return Err(Error::new(format!("{} differs from the rules:\n  {}", path.display(), differences.join("\n  "))));
        }
        println!("{}: matches the rules of {}", path.display(), tech.display());
        let map = match arguments.value("--map") {
            Some(map) => PathBuf::from(map),
            None => pdk_root()?.join("sky130A/libs.tech/klayout/tech/sky130A.map"),
        };
        tech::check_layer_map((&tech, &error::read_text(&tech)?), (&map, &error::read_text(&map)?))?;
        println!("layer map: matches the cifoutput of {} and the LEF pins of {}", tech.display(), map.display());
        Ok(())
    } else {
        Err(Error::new(format!("template needs --write or --check\n{}", USAGE)))
    }
}

pub fn tech_label(tech: &Path) -> String {
    if let Ok(root) = std::env::var("PDK_ROOT") {
        if let Ok(relative) = tech.strip_prefix(&root) {
            return format!("$PDK_ROOT/{}", relative.display());
        }
    }
    tech.display().to_string()
}

fn read_cells(paths: &[String]) -> Result<Vec<netlist::Cell>> {
    if paths.is_empty() {
        return Err(Error::new("no cell source given"));
    }
    paths.iter().map(|path| netlist::read_cell(Path::new(path))).collect()
}

fn command_sch(words: &[String]) -> Result<()> {
    let arguments = Arguments::parse(words, &[], &["--out"])?;
    let out = PathBuf::from(arguments.value("--out").unwrap_or_else(|| "build/views/sch".to_string()));
    let cells = read_cells(&arguments.positional)?;
    let symbols = pdk_root()?.join("sky130A/libs.tech/xschem");
    for cell in &cells {
        let text = sch::schematic(cell, &symbols)?;
        let path = out.join(format!("{}.sch", cell.name));
        error::write_file(&path, text.as_bytes())?;
    }
    Ok(())
}

fn command_cell(words: &[String]) -> Result<()> {
    let arguments = Arguments::parse(words, &["--report"], &["--out", "--template"])?;
    let out = PathBuf::from(arguments.value("--out").unwrap_or_else(|| "build".to_string()));
    let template = template::load(Path::new(&arguments.value("--template").unwrap_or_else(|| DEFAULT_TEMPLATE.to_string())))?;
    let cells = read_cells(&arguments.positional)?;
    let mut built = Vec::new();
    for cell in &cells {
        let clock = std::time::Instant::now();
        let drawn = layout::build(cell, &template)?;
        if arguments.flag("--report") {
            println!(
                "cell {:<36} {:>3} sites {:>3} routing passes {:>3} routings {:>8.1} ms",
                cell.name,
                drawn.width / template.site_width(),
                drawn.routing_passes,
                drawn.routings,
                clock.elapsed().as_secs_f64() * 1e3
            );
        }
        built.push(drawn);
    }
    let mut files = Vec::new();
    for (cell, drawn) in cells.iter().zip(&built) {
        files.push((out.join("gds").join(format!("{}.gds", cell.name)), gds::write(drawn)?));
        files.push((out.join("views/mag").join(format!("{}.mag", cell.name)), mag::write(drawn)?.into_bytes()));
        files.push((out.join("views/lef").join(format!("{}.lef", cell.name)), lef::write_macro(drawn, &template)?.into_bytes()));
    }
    for (path, bytes) in &files {
        error::write_file(path, bytes)?;
    }
    Ok(())
}

fn command_site(words: &[String]) -> Result<()> {
    let arguments = Arguments::parse(words, &[], &["--out", "--template"])?;
    let out = PathBuf::from(arguments.value("--out").unwrap_or_else(|| "build/views/lef".to_string()));
    let path = PathBuf::from(arguments.value("--template").unwrap_or_else(|| DEFAULT_TEMPLATE.to_string()));
    let template = template::load(&path)?;
    let text = lef::write_site(&template, &error::file_name(&path))?;
    error::write_file(&out.join(format!("{}_site.lef", template::SITE_NAME)), text.as_bytes())
}

fn command_cdl(words: &[String]) -> Result<()> {
    let arguments = Arguments::parse(words, &[], &["--out"])?;
    let out = PathBuf::from(arguments.value("--out").unwrap_or_else(|| "build/views/cdl".to_string()));
    if arguments.positional.is_empty() {
        return Err(Error::new("no netlist given"));
    }
    for path in &arguments.positional {
        let path = Path::new(path);
        let text = error::read_text(path)?;
        let (name, cdl_text) = cdl::from_xschem(path, &text)?;
        error::write_file(&out.join(format!("{}.cdl", name)), cdl_text.as_bytes())?;
    }
    Ok(())
}

fn workers(arguments: &Arguments) -> Result<usize> {
    match arguments.value("-j") {
        Some(text) => text.parse::<usize>().ok().filter(|count| *count > 0).ok_or_else(|| Error::new(format!("-j needs a positive count, not '{}'", text))),
        None => Ok(1),
    }
}

fn command_char(words: &[String]) -> Result<()> {
    let arguments = Arguments::parse(words, &[], &["-j", "--limits", "--corners", "--extracted", "--lef", "--out", "--runs"])?;
    let cells = read_cells(&arguments.positional)?;
    let path = |option: &str, default: &str| PathBuf::from(arguments.value(option).unwrap_or_else(|| default.to_string()));
    let corners = corner_names(&arguments)?;
    let options = char::library::Options {
        limits: path("--limits", "signoff/yolt.limits.toml"),
        corners,
        extracted: path("--extracted", "build/extracted"),
        lef: path("--lef", "build/views/lef"),
        out: path("--out", "build/views"),
        runs: path("--runs", "build/char"),
        workers: workers(&arguments)?,
        command: "yolt char".to_string(),
    };
    char::library::run(cells, &options)
}

// A report names its command without the commit, which it states on its own.
fn shown_command(command: &str, words: &[String]) -> String {
    let mut shown = vec!["yolt".to_string(), command.to_string()];
    let mut skip = false;
    for word in words {
        if std::mem::take(&mut skip) {
            continue;
        }
        if word == "--commit" {
            skip = true;
            continue;
        }
        shown.push(word.clone());
    }
    shown.join(" ")
}

fn corner_names(arguments: &Arguments) -> Result<Vec<String>> {
    match arguments.value("--corners") {
        Some(list) => {
            let names: Vec<String> = list.split(',').map(|name| name.trim().to_string()).collect();
            if names.iter().any(String::is_empty) {
                return Err(Error::new(format!("--corners needs names separated by commas, not '{}'", list)));
            }
            Ok(names)
        }
        None => Ok(Vec::new()),
    }
}

fn command_datasheet(words: &[String]) -> Result<()> {
    let valued = [
        "-j", "--kit", "--out", "--commit", "--picture", "--limits", "--corners", "--extracted", "--kit-extracted", "--lef", "--kit-lef", "--kit-lib", "--runs",
    ];
    let arguments = Arguments::parse(words, &[], &valued)?;
    let source = match arguments.positional.as_slice() {
        [one] => PathBuf::from(one),
        [] => return Err(Error::new(format!("no cell source given\n{}", USAGE))),
        _ => return Err(Error::new(format!("one cell source only\n{}", USAGE))),
    };
    let required = |option: &str| arguments.value(option).ok_or_else(|| Error::new(format!("datasheet needs {}", option)));
    let commit = required("--commit")?;
    if commit.trim().is_empty() || commit.contains(char::is_whitespace) {
        return Err(Error::new(format!("--commit needs a commit name, not '{}'", commit)));
    }
    let path = |option: &str, default: &str| PathBuf::from(arguments.value(option).unwrap_or_else(|| default.to_string()));
    let kit_root = || -> Result<PathBuf> { Ok(pdk_root()?.join("sky130A/libs.ref/sky130_fd_sc_hd")) };
    let kit_lef = match arguments.value("--kit-lef") {
        Some(path) => PathBuf::from(path),
        None => kit_root()?.join("lef/sky130_fd_sc_hd.lef"),
    };
    let kit_lib = match arguments.value("--kit-lib") {
        Some(path) => PathBuf::from(path),
        None => kit_root()?.join("lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
    };

    let extracted = path("--extracted", "build/extracted");
    let options = char::datasheet::Options {
        source,
        kit: required("--kit")?,
        out: PathBuf::from(required("--out")?),
        picture: arguments.value("--picture"),
        commit,
        command: shown_command("datasheet", words),
        limits: path("--limits", "signoff/yolt.limits.toml"),
        corners: corner_names(&arguments)?,
        kit_extracted: arguments.value("--kit-extracted").map_or_else(|| extracted.join("kit"), PathBuf::from),
        extracted,
        lef: path("--lef", "build/views/lef"),
        kit_lef,
        kit_lib,
        runs: path("--runs", "build/datasheet"),
        workers: workers(&arguments)?,
    };
    char::datasheet::run(&options)
}

fn command_extraction(words: &[String]) -> Result<()> {
    let arguments = Arguments::parse(words, &[], &["--kit-netlist"])?;
    let (source, kit) = match arguments.positional.as_slice() {
        [source, kit] => (PathBuf::from(source), kit.clone()),
        _ => return Err(Error::new(format!("extraction needs a cell source and a kit cell\n{}", USAGE))),
    };
    let kit_netlist = match arguments.value("--kit-netlist") {
        Some(path) => PathBuf::from(path),
        None => pdk_root()?.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
    };
    println!("{}", char::datasheet::planned_extraction(&source, &kit, &kit_netlist)?.key());
    Ok(())
}

fn command_calibrate(words: &[String]) -> Result<()> {
    let arguments = Arguments::parse(words, &["--bench"], &["-j", "--runs", "--out", "--commit"])?;
    let netlist = match arguments.positional.as_slice() {
        [one] => PathBuf::from(one),
        [] => return Err(Error::new(format!("no netlist given\n{}", USAGE))),
        _ => return Err(Error::new(format!("one netlist only\n{}", USAGE))),
    };
    let workers = workers(&arguments)?;
    let runs = PathBuf::from(arguments.value("--runs").unwrap_or_else(|| "build/calibration".to_string()));
    let bench = arguments.flag("--bench");
    if bench && arguments.value("--out").is_some() {
        return Err(Error::new("--bench writes no report; leave out --out"));
    }

    let report = match (arguments.value("--out"), arguments.value("--commit")) {
        (Some(_), None) => return Err(Error::new("--out needs --commit, so that the report names the commit that made it")),
        (None, Some(_)) => return Err(Error::new("--commit names the commit in the report, so it needs --out")),
        (_, Some(commit)) if commit.trim().is_empty() || commit.contains(char::is_whitespace) => {
            return Err(Error::new(format!("--commit needs a commit name, not '{}'", commit)))
        }
        (Some(path), Some(commit)) => Some(char::calibrate::Report { path: PathBuf::from(path), command: shown_command("calibrate", words), commit }),
        (None, None) => None,
    };
    char::calibrate::run(&netlist, workers, &runs, report, bench)
}
