// ---------------------------------------------------------------------------
// liberty.rs: Liberty writer, reader and table lookup
// ---------------------------------------------------------------------------

use crate::error::{Error, Result};
use std::fmt::Write;
use std::path::Path;

// Units of the written files
const TIME_UNIT:     f64 = 1e-9;
const CAP_UNIT:      f64 = 1e-12;
const ENERGY_UNIT:   f64 = 1e-12;
const LEAKAGE_UNIT:  f64 = 1e-9;
const DIGITS:        usize = 7;

// ---------------------------------------------------------------------------
// Library model, in SI units
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub slews:  Vec<f64>,
    pub loads:  Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    // Bilinear interpolation, extrapolated linearly outside the grid, as a static timer reads a table
    pub fn lookup(&self, slew: f64, load: f64) -> Result<f64> {
        let (i, u) = bracket(&self.slews, slew)?;
        let (j, v) = bracket(&self.loads, load)?;
        let at = |a: usize, b: usize| self.values[a][b];
        let (i1, j1) = ((i + 1).min(self.slews.len() - 1), (j + 1).min(self.loads.len() - 1));
        Ok((1.0 - u) * (1.0 - v) * at(i, j) + u * (1.0 - v) * at(i1, j) + (1.0 - u) * v * at(i, j1) + u * v * at(i1, j1))
    }

    fn check(&self, what: &str) -> Result<()> {
        let rows_fit = self.values.len() == self.slews.len() && self.values.iter().all(|row| row.len() == self.loads.len());
        if !rows_fit || self.slews.is_empty() || self.loads.is_empty() {
            return Err(Error::new(format!("{}: a table of {} rows does not fit its {} by {} index", what, self.values.len(), self.slews.len(), self.loads.len())));
        }
        for index in [&self.slews, &self.loads] {
            if index.windows(2).any(|pair| pair[1] <= pair[0]) {
                return Err(Error::new(format!("{}: an index does not rise", what)));
            }
        }
        if self.values.iter().flatten().any(|value| !value.is_finite()) {
            return Err(Error::new(format!("{}: a value is not finite", what)));
        }
        Ok(())
    }
}

fn bracket(index: &[f64], value: f64) -> Result<(usize, f64)> {
    if !value.is_finite() {
        return Err(Error::new(format!("cannot look up {}", value)));
    }
    if index.len() == 1 {
        return Ok((0, 0.0));
    }
    let mut i = 0;
    while i + 2 < index.len() && value > index[i + 1] {
        i += 1;
    }
    Ok((i, (value - index[i]) / (index[i + 1] - index[i])))
}

#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub related:         String,
    pub sense:           String,
    pub cell_rise:       Table,
    pub cell_fall:       Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub rise_power:      Table,
    pub fall_power:      Table,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InputPin {
    pub name:             String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub max_transition:   f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OutputPin {
    pub name:             String,
    pub function:         String,
    pub max_capacitance:  f64,
    pub max_transition:   f64,
    pub arcs:             Vec<Arc>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PgType {
    PrimaryPower,
    PrimaryGround,
    Nwell,
    Pwell,
}

impl PgType {
    fn liberty(self) -> &'static str {
        match self {
            PgType::PrimaryPower => "primary_power",
            PgType::PrimaryGround => "primary_ground",
            PgType::Nwell => "nwell",
            PgType::Pwell => "pwell",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name:     String,
    pub area:     f64,
    pub comment:  String,
    pub physical: bool,
    pub pg_pins:  Vec<(String, PgType)>,
    pub inputs:   Vec<InputPin>,
    pub outputs:  Vec<OutputPin>,
    pub leakage:  Vec<(String, f64)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name:        String,
    pub header:      Vec<String>,
    pub corner:      String,
    pub process:     String,
    pub vdd:         f64,
    pub temperature: f64,
    pub slews:       Vec<f64>,
    pub loads:       Vec<f64>,
    pub cells:       Vec<Cell>,
}

// ---------------------------------------------------------------------------
// Writer
// ---------------------------------------------------------------------------

fn number(value: f64) -> String {
    let text = format!("{:.*e}", DIGITS - 1, value);
    let (mantissa, exponent) = text.split_once('e').expect("exponent form");
    let exponent: i32 = exponent.parse().expect("integer exponent");
    let plain = if (-4..6).contains(&exponent) {
        let places = (DIGITS as i32 - 1 - exponent).max(0) as usize;
        format!("{:.*}", places, value)
    } else {
        format!("{}e{}", mantissa, exponent)
    };
    if plain.starts_with("-0.") && plain.trim_start_matches("-0.").chars().all(|c| c == '0') {
        plain[1..].to_string()
    } else {
        plain
    }
}

fn list(values: &[f64], unit: f64) -> String {
    values.iter().map(|value| number(value / unit)).collect::<Vec<_>>().join(", ")
}

fn write_table(text: &mut String, indent: &str, group: &str, template: &str, table: &Table, unit: f64) {
    let _ = writeln!(text, "{}{} (\"{}\") {{", indent, group, template);
    let _ = writeln!(text, "{}    index_1 (\"{}\");", indent, list(&table.slews, TIME_UNIT));
    let _ = writeln!(text, "{}    index_2 (\"{}\");", indent, list(&table.loads, CAP_UNIT));
    let rows: Vec<String> = table.values.iter().map(|row| format!("{}        \"{}\"", indent, list(row, unit))).collect();
    let _ = writeln!(text, "{}    values ( \\\n{} );", indent, rows.join(", \\\n"));
    let _ = writeln!(text, "{}}}", indent);
}

pub fn write(library: &Library) -> Result<String> {
    let template = Table { slews: library.slews.clone(), loads: library.loads.clone(), values: vec![vec![0.0; library.loads.len()]; library.slews.len()] };
    template.check(&format!("{}: the template", library.name))?;
    for cell in &library.cells {
        for pin in &cell.outputs {
            for arc in &pin.arcs {
                for (what, table) in [
                    ("cell_rise", &arc.cell_rise),
                    ("cell_fall", &arc.cell_fall),
                    ("rise_transition", &arc.rise_transition),
                    ("fall_transition", &arc.fall_transition),
                    ("rise_power", &arc.rise_power),
                    ("fall_power", &arc.fall_power),
                ] {
                    let at = format!("{} {} from {}: {}", cell.name, pin.name, arc.related, what);
                    table.check(&at)?;
                    if table.slews.len() != library.slews.len() || table.loads.len() != library.loads.len() {
                        return Err(Error::new(format!(
                            "{}: {} slews by {} loads, where its template has {} by {}",
                            at,
                            table.slews.len(),
                            table.loads.len(),
                            library.slews.len(),
                            library.loads.len()
                        )));
                    }
                }
            }
        }
    }

    let mut text = String::new();
    for line in &library.header {
        let _ = writeln!(text, "/* {} */", line);
    }
    let _ = writeln!(text, "library (\"{}\") {{", library.name);
    let _ = writeln!(text, "    technology (\"cmos\");");
    let _ = writeln!(text, "    delay_model : \"table_lookup\";");
    let _ = writeln!(text, "    time_unit : \"1ns\";");
    let _ = writeln!(text, "    voltage_unit : \"1V\";");
    let _ = writeln!(text, "    current_unit : \"1mA\";");
    let _ = writeln!(text, "    pulling_resistance_unit : \"1kohm\";");
    let _ = writeln!(text, "    leakage_power_unit : \"1nW\";");
    let _ = writeln!(text, "    capacitive_load_unit (1.0, \"pf\");");
    let _ = writeln!(text, "    nom_process : 1.0;");
    let _ = writeln!(text, "    nom_voltage : {};", number(library.vdd));
    let _ = writeln!(text, "    nom_temperature : {};", number(library.temperature));
    let _ = writeln!(text, "    operating_conditions (\"{}\") {{", library.corner);
    let _ = writeln!(text, "        process : 1.0;");
    let _ = writeln!(text, "        voltage : {};", number(library.vdd));
    let _ = writeln!(text, "        temperature : {};", number(library.temperature));
    let _ = writeln!(text, "    }}");
    let _ = writeln!(text, "    default_operating_conditions : \"{}\";", library.corner);
    let _ = writeln!(text, "    input_threshold_pct_rise : 50.0;");
    let _ = writeln!(text, "    input_threshold_pct_fall : 50.0;");
    let _ = writeln!(text, "    output_threshold_pct_rise : 50.0;");
    let _ = writeln!(text, "    output_threshold_pct_fall : 50.0;");
    let _ = writeln!(text, "    slew_lower_threshold_pct_rise : 20.0;");
    let _ = writeln!(text, "    slew_lower_threshold_pct_fall : 20.0;");
    let _ = writeln!(text, "    slew_upper_threshold_pct_rise : 80.0;");
    let _ = writeln!(text, "    slew_upper_threshold_pct_fall : 80.0;");
    let _ = writeln!(text, "    slew_derate_from_library : 1.0;");
    let _ = writeln!(text, "    default_max_transition : {};", number(library.slews.last().copied().unwrap_or(0.0) / TIME_UNIT));
    let _ = writeln!(text, "    default_input_pin_cap : 0.0;");
    let _ = writeln!(text, "    default_output_pin_cap : 0.0;");
    let _ = writeln!(text, "    default_inout_pin_cap : 0.0;");
    let _ = writeln!(text, "    default_fanout_load : 1.0;");
    let _ = writeln!(text, "    default_cell_leakage_power : 0.0;");
    let _ = writeln!(text, "    default_leakage_power_density : 0.0;");
    let _ = writeln!(text, "    voltage_map (\"VPWR\", {});", number(library.vdd));
    let _ = writeln!(text, "    voltage_map (\"VPB\", {});", number(library.vdd));
    let _ = writeln!(text, "    voltage_map (\"VGND\", 0.0);");
    let _ = writeln!(text, "    voltage_map (\"VNB\", 0.0);");
    let size = format!("{}x{}", library.slews.len(), library.loads.len());
    let _ = writeln!(text, "    lu_table_template (\"delay_{}\") {{", size);
    let _ = writeln!(text, "        variable_1 : input_net_transition;");
    let _ = writeln!(text, "        variable_2 : total_output_net_capacitance;");
    let _ = writeln!(text, "        index_1 (\"{}\");", list(&library.slews, TIME_UNIT));
    let _ = writeln!(text, "        index_2 (\"{}\");", list(&library.loads, CAP_UNIT));
    let _ = writeln!(text, "    }}");
    let _ = writeln!(text, "    power_lut_template (\"energy_{}\") {{", size);
    let _ = writeln!(text, "        variable_1 : input_transition_time;");
    let _ = writeln!(text, "        variable_2 : total_output_net_capacitance;");
    let _ = writeln!(text, "        index_1 (\"{}\");", list(&library.slews, TIME_UNIT));
    let _ = writeln!(text, "        index_2 (\"{}\");", list(&library.loads, CAP_UNIT));
    let _ = writeln!(text, "    }}");

    for cell in &library.cells {
        let _ = writeln!(text);
        let _ = writeln!(text, "    /* {} */", cell.comment);
        let _ = writeln!(text, "    cell (\"{}\") {{", cell.name);
        let _ = writeln!(text, "        area : {};", number(cell.area));
        if cell.physical {
            let _ = writeln!(text, "        dont_use : true;");
            let _ = writeln!(text, "        dont_touch : true;");
        }
        if !cell.leakage.is_empty() {
            let mean = cell.leakage.iter().map(|(_, value)| value).sum::<f64>() / cell.leakage.len() as f64;
            let _ = writeln!(text, "        cell_leakage_power : {};", number(mean / LEAKAGE_UNIT));
        }
        for (when, value) in &cell.leakage {
            let _ = writeln!(text, "        leakage_power () {{");
            if !when.is_empty() {
                let _ = writeln!(text, "            when : \"{}\";", when);
            }
            let _ = writeln!(text, "            value : {};", number(value / LEAKAGE_UNIT));
            let _ = writeln!(text, "        }}");
        }
        let bias = |kind: PgType| cell.pg_pins.iter().find(|(_, known)| *known == kind).map(|(name, _)| name.clone());
        for (name, kind) in &cell.pg_pins {
            let _ = writeln!(text, "        pg_pin (\"{}\") {{", name);
            let _ = writeln!(text, "            pg_type : {};", kind.liberty());
            let _ = writeln!(text, "            voltage_name : \"{}\";", name);
            match kind {
                PgType::PrimaryPower | PgType::PrimaryGround => {
                    let well = if *kind == PgType::PrimaryPower { bias(PgType::Nwell) } else { bias(PgType::Pwell) };
                    if let Some(well) = well {
                        let _ = writeln!(text, "            related_bias_pin : \"{}\";", well);
                    }
                }
                PgType::Nwell | PgType::Pwell => {
                    let _ = writeln!(text, "            physical_connection : device_layer;");
                }
            }
            let _ = writeln!(text, "        }}");
        }
        let power = bias(PgType::PrimaryPower).unwrap_or_default();
        let ground = bias(PgType::PrimaryGround).unwrap_or_default();
        for pin in &cell.inputs {
            let _ = writeln!(text, "        pin (\"{}\") {{", pin.name);
            let _ = writeln!(text, "            direction : input;");
            let _ = writeln!(text, "            related_power_pin : \"{}\";", power);
            let _ = writeln!(text, "            related_ground_pin : \"{}\";", ground);
            let capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2.0;
            let _ = writeln!(text, "            capacitance : {};", number(capacitance / CAP_UNIT));
            let _ = writeln!(text, "            rise_capacitance : {};", number(pin.rise_capacitance / CAP_UNIT));
            let _ = writeln!(text, "            fall_capacitance : {};", number(pin.fall_capacitance / CAP_UNIT));
            let _ = writeln!(text, "            max_transition : {};", number(pin.max_transition / TIME_UNIT));
            let _ = writeln!(text, "        }}");
        }
        for pin in &cell.outputs {
            let _ = writeln!(text, "        pin (\"{}\") {{", pin.name);
            let _ = writeln!(text, "            direction : output;");
            let _ = writeln!(text, "            function : \"{}\";", pin.function);
            let _ = writeln!(text, "            related_power_pin : \"{}\";", power);
            let _ = writeln!(text, "            related_ground_pin : \"{}\";", ground);
            let _ = writeln!(text, "            power_down_function : \"(!{} + {})\";", power, ground);
            let _ = writeln!(text, "            max_capacitance : {};", number(pin.max_capacitance / CAP_UNIT));
            let _ = writeln!(text, "            max_transition : {};", number(pin.max_transition / TIME_UNIT));
            for arc in &pin.arcs {
                let _ = writeln!(text, "            timing () {{");
                let _ = writeln!(text, "                related_pin : \"{}\";", arc.related);
                let _ = writeln!(text, "                timing_sense : {};", arc.sense);
                let _ = writeln!(text, "                timing_type : combinational;");
                let indent = "                ";
                write_table(&mut text, indent, "cell_rise", &format!("delay_{}", size), &arc.cell_rise, TIME_UNIT);
                write_table(&mut text, indent, "rise_transition", &format!("delay_{}", size), &arc.rise_transition, TIME_UNIT);
                write_table(&mut text, indent, "cell_fall", &format!("delay_{}", size), &arc.cell_fall, TIME_UNIT);
                write_table(&mut text, indent, "fall_transition", &format!("delay_{}", size), &arc.fall_transition, TIME_UNIT);
                let _ = writeln!(text, "            }}");
            }
            for arc in &pin.arcs {
                let _ = writeln!(text, "            internal_power () {{");
                let _ = writeln!(text, "                related_pin : \"{}\";", arc.related);
                let indent = "                ";
                write_table(&mut text, indent, "rise_power", &format!("energy_{}", size), &arc.rise_power, ENERGY_UNIT);
                write_table(&mut text, indent, "fall_power", &format!("energy_{}", size), &arc.fall_power, ENERGY_UNIT);
                let _ = writeln!(text, "            }}");
            }
            let _ = writeln!(text, "        }}");
        }
        let _ = writeln!(text, "    }}");
    }
    let _ = writeln!(text, "}}");
    Ok(text)
}

// ---------------------------------------------------------------------------
// Reader: groups and attributes of any Liberty file
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind:       String,
    pub arguments:  Vec<String>,
    pub attributes: Vec<(String, Vec<String>)>,
    pub groups:     Vec<Group>,
    pub line:       usize,
}

impl Group {
    pub fn name(&self) -> &str {
        self.arguments.first().map(String::as_str).unwrap_or("")
    }

    pub fn attribute(&self, key: &str) -> Option<&str> {
        self.attributes.iter().find(|(known, _)| known == key).and_then(|(_, values)| values.first()).map(String::as_str)
    }

    pub fn values(&self, key: &str) -> Option<&[String]> {
        self.attributes.iter().find(|(known, _)| known == key).map(|(_, values)| values.as_slice())
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    pub fn child(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups.iter().find(|group| group.kind == kind && group.name() == name)
    }
}

struct Reader<'a> {
    path:     &'a Path,
    text:     Vec<char>,
    position: usize,
    line:     usize,
}

impl Reader<'_> {
    fn fail(&self, what: impl std::fmt::Display) -> Error {
        Error::at(self.path, self.line, what)
    }

    fn skip(&mut self) {
        loop {
            match self.text.get(self.position) {
                Some('\n') => {
                    self.line += 1;
                    self.position += 1;
                }
                Some(c) if c.is_whitespace() => self.position += 1,
                Some('\\') if self.text.get(self.position + 1) == Some(&'\n') => self.position += 1,
                Some('/') if self.text.get(self.position + 1) == Some(&'*') => {
                    self.position += 2;
                    while self.position < self.text.len() && !(self.text[self.position] == '*' && self.text.get(self.position + 1) == Some(&'/')) {
                        if self.text[self.position] == '\n' {
                            self.line += 1;
                        }
                        self.position += 1;
                    }
                    self.position += 2;
                }
                _ => break,
            }
        }
    }

    fn peek(&mut self) -> Option<char> {
        self.skip();
        self.text.get(self.position).copied()
    }

    fn word(&mut self) -> Result<String> {
        match self.peek() {
            Some('"') => {
                self.position += 1;
                let mut value = String::new();
                loop {
                    match self.text.get(self.position) {
                        None => return Err(self.fail("a string is not closed")),
                        Some('"') => {
                            self.position += 1;
                            return Ok(value);
                        }
                        Some('\\') if self.text.get(self.position + 1) == Some(&'\n') => {
                            self.position += 2;
                            self.line += 1;
                        }
                        Some(c) => {
                            if *c == '\n' {
                                self.line += 1;
                            }
                            value.push(*c);
                            self.position += 1;
                        }
                    }
                }
            }
            Some(_) => {
                let mut value = String::new();
                while let Some(c) = self.text.get(self.position) {
                    if c.is_whitespace() || matches!(c, '(' | ')' | '{' | '}' | ';' | ':' | ',' | '"') {
                        break;
                    }
                    value.push(*c);
                    self.position += 1;
                }
                if value.is_empty() {
                    return Err(self.fail(format!("'{}' where a word is expected", self.text[self.position])));
                }
                Ok(value)
            }
            None => Err(self.fail("the file ends where a word is expected")),
        }
    }

    // kind ( arguments ) { ... } | kind ( arguments ) ; | kind : value ;
    fn statement(&mut self) -> Result<Statement> {
        let line = self.line;
        let kind = self.word()?;
        match self.peek() {
            Some(':') => {
                self.position += 1;
                let mut value = self.word()?;
                while !matches!(self.peek(), Some(';') | Some('}') | None) {
                    value.push(' ');
                    value.push_str(&self.word()?);
                }
                if self.peek() == Some(';') {
                    self.position += 1;
                }
                Ok(Statement::Attribute(kind, vec![value]))
            }
            Some('(') => {
                self.position += 1;
                let mut arguments = Vec::new();
                while self.peek() != Some(')') {
                    arguments.push(self.word()?);
                    if self.peek() == Some(',') {
                        self.position += 1;
                    }
                }
                self.position += 1;
                if self.peek() == Some('{') {
                    self.position += 1;
                    let mut group = Group { kind, arguments, attributes: Vec::new(), groups: Vec::new(), line };
                    loop {
                        match self.peek() {
                            Some('}') => {
                                self.position += 1;
                                return Ok(Statement::Group(group));
                            }
                            None => return Err(Error::at(self.path, line, format!("group {} is not closed", group.kind))),
                            _ => match self.statement()? {
                                Statement::Group(inner) => group.groups.push(inner),
                                Statement::Attribute(key, values) => group.attributes.push((key, values)),
                            },
                        }
                    }
                }
                if self.peek() == Some(';') {
                    self.position += 1;
                }
                Ok(Statement::Attribute(kind, arguments))
            }
            _ => Err(self.fail(format!("'{}' is followed by neither ':' nor '('", kind))),
        }
    }
}

enum Statement {
    Group(Group),
    Attribute(String, Vec<String>),
}

pub fn parse(path: &Path, text: &str) -> Result<Group> {
    let mut reader = Reader { path, text: text.chars().collect(), position: 0, line: 1 };
    let library = match reader.statement()? {
        Statement::Group(group) if group.kind == "library" => group,
        _ => return Err(Error::new(format!("{}: the file does not start with a library group", path.display()))),
    };
    if reader.peek().is_some() {
        return Err(reader.fail("text after the library group"));
    }
    Ok(library)
}

pub fn read(path: &Path) -> Result<Group> {
    parse(path, &crate::error::read_text(path)?)
}

// ---------------------------------------------------------------------------
// Reading values in SI units
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    pub time:    f64,
    pub cap:     f64,
    pub leakage: f64,
    pub energy:  f64,
}

fn scaled(text: &str, units: &[(&str, f64)]) -> Option<f64> {
    let text = text.trim().to_ascii_lowercase();
    for (suffix, scale) in units {
        if let Some(number) = text.strip_suffix(suffix) {
            return number.trim().parse::<f64>().ok().map(|value| value * scale);
        }
    }
    None
}

pub fn units(library: &Group, path: &Path) -> Result<Units> {
    let missing = |what: &str| Error::new(format!("{}: library has no readable {}", path.display(), what));
    let time = library.attribute("time_unit").and_then(|text| scaled(text, &[("ps", 1e-12), ("ns", 1e-9), ("us", 1e-6)])).ok_or_else(|| missing("time_unit"))?;
    let leakage = library
        .attribute("leakage_power_unit")
        .and_then(|text| scaled(text, &[("pw", 1e-12), ("nw", 1e-9), ("uw", 1e-6), ("mw", 1e-3)]))
        .ok_or_else(|| missing("leakage_power_unit"))?;
    let cap = library
        .values("capacitive_load_unit")
        .and_then(|values| match values {
            [number, unit] => {
                let scale = match unit.to_ascii_lowercase().as_str() {
                    "ff" => 1e-15,
                    "pf" => 1e-12,
                    _ => return None,
                };
                number.parse::<f64>().ok().map(|value| value * scale)
            }
            _ => None,
        })
        .ok_or_else(|| missing("capacitive_load_unit"))?;
    let voltage = library.attribute("voltage_unit").and_then(|text| scaled(text, &[("mv", 1e-3), ("v", 1.0)])).ok_or_else(|| missing("voltage_unit"))?;
    Ok(Units { time, cap, leakage, energy: cap * voltage * voltage })
}

pub fn numbers(text: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(|word| word.trim().parse::<f64>().map_err(|_| Error::new(format!("'{}' is not a number", word.trim()))))
        .collect()
}

// Template variables that a table by slew and load may name
const SLEW_VARIABLES: [&str; 2] = ["input_net_transition", "input_transition_time"];
const LOAD_VARIABLES: [&str; 1] = ["total_output_net_capacitance"];

// The lu_table_template or power_lut_template that a table group names
pub fn template<'a>(library: &'a Group, group: &Group, path: &Path) -> Result<&'a Group> {
    let name = group.name();
    library
        .groups
        .iter()
        .find(|known| matches!(known.kind.as_str(), "lu_table_template" | "power_lut_template") && known.name() == name)
        .ok_or_else(|| Error::at(path, group.line, format!("{} table: no template '{}' in the library", group.kind, name)))
}

// A 2-D table group (index_1 slew, index_2 load) in SI units. An index that the group does not carry is its
// template's, as Liberty reads it.
pub fn table(library: &Group, group: &Group, path: &Path, slew_unit: f64, load_unit: f64, value_unit: f64) -> Result<Table> {
    let at = |what: &str| Error::at(path, group.line, format!("{} table: {}", group.kind, what));
    let template = template(library, group, path)?;
    for (key, allowed) in [("variable_1", &SLEW_VARIABLES[..]), ("variable_2", &LOAD_VARIABLES[..])] {
        let variable = template.attribute(key).unwrap_or("");
        if !allowed.contains(&variable) {
            return Err(at(&format!("template '{}' has {} '{}' where {} is expected", template.name(), key, variable, allowed.join(" or "))));
        }
    }
    let index = |key: &str, unit: f64| -> Result<Vec<f64>> {
        let values = group.values(key).or_else(|| template.values(key)).ok_or_else(|| at(&format!("no {} in the table or its template '{}'", key, template.name())))?;
        let joined = values.join(",");
        Ok(numbers(&joined).map_err(|error| at(&format!("{}: {}", key, error.message)))?.into_iter().map(|value| value * unit).collect())
    };
    let slews = index("index_1", slew_unit)?;
    let loads = index("index_2", load_unit)?;
    let rows = group.values("values").ok_or_else(|| at("no values"))?;
    let values: Vec<Vec<f64>> = rows
        .iter()
        .map(|row| numbers(row).map(|row| row.into_iter().map(|value| value * value_unit).collect()).map_err(|error| at(&format!("values: {}", error.message))))
        .collect::<Result<_>>()?;
    let table = Table { slews, loads, values };
    table.check(&format!("{}:{}: {} table", path.display(), group.line, group.kind))?;
    Ok(table)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn grid() -> (Vec<f64>, Vec<f64>) {
        (vec![0.01e-9, 0.1e-9], vec![1e-15, 10e-15])
    }

    fn table(values: [[f64; 2]; 2]) -> Table {
        let (slews, loads) = grid();
        Table { slews, loads, values: values.iter().map(|row| row.to_vec()).collect() }
    }

    fn library() -> Library {
        let (slews, loads) = grid();
        let delay = table([[10e-12, 30e-12], [20e-12, 40e-12]]);
        let arc = Arc {
            related: "A".to_string(),
            sense: "negative_unate".to_string(),
            cell_rise: delay.clone(),
            cell_fall: table([[8e-12, 25e-12], [15e-12, 33e-12]]),
            rise_transition: delay.clone(),
            fall_transition: delay.clone(),
            rise_power: table([[5e-15, 6e-15], [5.5e-15, 6.5e-15]]),
            fall_power: table([[-2e-15, -9e-15], [-1e-15, -8e-15]]),
        };
        Library {
            name: "yolt12t_tt_027C_1v80".to_string(),
            header: vec!["Generated by yolt char".to_string()],
            corner: "tt_027C_1v80".to_string(),
            process: "tt".to_string(),
            vdd: 1.8,
            temperature: 27.0,
            slews,
            loads,
            cells: vec![Cell {
                name: "yolt__inv_1".to_string(),
                area: 5.6304,
                comment: "Y = !A".to_string(),
                physical: false,
                pg_pins: vec![
                    ("VGND".to_string(), PgType::PrimaryGround),
                    ("VNB".to_string(), PgType::Pwell),
                    ("VPB".to_string(), PgType::Nwell),
                    ("VPWR".to_string(), PgType::PrimaryPower),
                ],
                inputs: vec![InputPin { name: "A".to_string(), rise_capacitance: 2.6e-15, fall_capacitance: 2.4e-15, max_transition: 1.5e-9 }],
                outputs: vec![OutputPin { name: "Y".to_string(), function: "(!A)".to_string(), max_capacitance: 10e-15, max_transition: 1.5e-9, arcs: vec![arc] }],
                leakage: vec![("!A".to_string(), 0.24e-12), ("A".to_string(), 2.7e-12)],
            }],
        }
    }

    #[test]
    fn numbers_keep_seven_digits() {
        assert_eq!(number(0.0123456789), "0.01234568");
        assert_eq!(number(2.5), "2.500000");
        assert_eq!(number(-0.0), "0.000000");
        assert_eq!(number(1.0e-7), "1.000000e-7");
        assert_eq!(number(123456.0), "123456.0");
        assert_eq!(number(1234567.0), "1.234567e6");
    }

    #[test]
    fn written_library_reads_back_in_si_units() {
        let text = write(&library()).unwrap();
        let path = Path::new("test.lib");
        let group = parse(path, &text).unwrap();
        let units = units(&group, path).unwrap();
        assert_eq!(units, Units { time: 1e-9, cap: 1e-12, leakage: 1e-9, energy: 1e-12 });
        let cell = group.child("cell", "yolt__inv_1").unwrap();
        assert_eq!(cell.attribute("area"), Some("5.630400"));
        let pin = cell.child("pin", "A").unwrap();
        assert_eq!(pin.attribute("capacitance"), Some("0.002500000"));
        let timing = cell.child("pin", "Y").unwrap().children("timing").next().unwrap();
        let rise = super::table(&group, timing.children("cell_rise").next().unwrap(), path, units.time, units.cap, units.time).unwrap();
        assert!((rise.values[1][0] - 20e-12).abs() < 1e-18);
        let leakage: Vec<(&str, &str)> = cell.children("leakage_power").map(|group| (group.attribute("when").unwrap(), group.attribute("value").unwrap())).collect();
        assert_eq!(leakage, vec![("!A", "0.0002400000"), ("A", "0.002700000")]);
        assert_eq!(cell.attribute("cell_leakage_power"), Some("0.001470000"));
    }

    #[test]
    fn lookup_interpolates_between_points_in_both_orders() {
        let rise = table([[10e-12, 30e-12], [20e-12, 40e-12]]);
        assert!((rise.lookup(0.01e-9, 1e-15).unwrap() - 10e-12).abs() < 1e-18);
        assert!((rise.lookup(0.1e-9, 10e-15).unwrap() - 40e-12).abs() < 1e-18);
        assert!((rise.lookup(0.055e-9, 1e-15).unwrap() - 15e-12).abs() < 1e-18);
        assert!((rise.lookup(0.01e-9, 5.5e-15).unwrap() - 20e-12).abs() < 1e-18);
        // slew and load swapped give another value
        let swapped = table([[10e-12, 20e-12], [30e-12, 40e-12]]);
        assert!((swapped.lookup(0.055e-9, 1e-15).unwrap() - 20e-12).abs() < 1e-18);
        assert!(rise.lookup(f64::NAN, 1e-15).is_err());
    }

    #[test]
    fn refuses_tables_off_the_grid_and_garbled_files() {
        let mut broken = library();
        broken.cells[0].outputs[0].arcs[0].cell_fall.values.pop();
        assert!(write(&broken).unwrap_err().message.contains("does not fit"));
        let mut falling = library();
        falling.cells[0].outputs[0].arcs[0].fall_power.loads[1] = 0.5e-15;
        assert!(write(&falling).unwrap_err().message.contains("yolt__inv_1 Y from A: fall_power: an index does not rise"));
        let mut short = library();
        short.cells[0].outputs[0].arcs[0].rise_transition = Table { slews: vec![0.01e-9, 0.1e-9], loads: vec![1e-15], values: vec![vec![1e-12], vec![2e-12]] };
        assert!(write(&short).unwrap_err().message.contains("rise_transition: 2 slews by 1 loads, where its template has 2 by 2"));
        let mut template = library();
        template.loads.reverse();
        assert!(write(&template).unwrap_err().message.contains("the template: an index does not rise"));

        let path = Path::new("bad.lib");
        let text = write(&library()).unwrap();
        assert!(parse(path, &text[..text.len() - 3]).unwrap_err().message.contains("not closed"));
        assert!(parse(path, "cell (x) { }").unwrap_err().message.contains("library group"));
        assert!(parse(path, &format!("{}}}", text)).is_err());
        let garbled = text.replace("0.002500000", "0.0025x");
        let group = parse(path, &garbled).unwrap();
        assert!(group.child("cell", "yolt__inv_1").unwrap().child("pin", "A").unwrap().attribute("capacitance") == Some("0.0025x"));
        let at = text.find("cell_rise (").unwrap();
        let bad_table = format!("{}{}", &text[..at], text[at..].replacen("\"0.01000000, 0.1000000\"", "\"0.01000000, zero\"", 1));
        let group = parse(path, &bad_table).unwrap();
        let units = units(&group, path).unwrap();
        let timing = group.child("cell", "yolt__inv_1").unwrap().child("pin", "Y").unwrap().children("timing").next().unwrap();
        assert!(super::table(&group, timing.children("cell_rise").next().unwrap(), path, units.time, units.cap, units.time).is_err());
    }

    // buf_2's tables on loads twice the template's, as grid() scales them by the drive
    fn with_buf_2() -> Library {
        let mut library = library();
        let mut cell = library.cells[0].clone();
        cell.name = "yolt__buf_2".to_string();
        cell.outputs[0].name = "X".to_string();
        cell.outputs[0].function = "A".to_string();
        let arc = &mut cell.outputs[0].arcs[0];
        arc.sense = "positive_unate".to_string();
        for (scale, table) in [&mut arc.cell_rise, &mut arc.cell_fall, &mut arc.rise_transition, &mut arc.fall_transition, &mut arc.rise_power, &mut arc.fall_power].into_iter().enumerate() {
            table.loads = table.loads.iter().map(|load| load * 2.0).collect();
            table.values = table.values.iter().map(|row| row.iter().map(|value| value * (1.5 + scale as f64)).collect()).collect();
        }
        library.cells.push(cell);
        library
    }

    fn read_back(text: &str, cell: &str, output: &str, holder: &str, kind: &str) -> Result<Table> {
        let path = Path::new("own.lib");
        let group = parse(path, text)?;
        let units = units(&group, path)?;
        let pin = group.child("cell", cell).unwrap().child("pin", output).unwrap();
        let unit = if holder == "timing" { units.time } else { units.energy };
        let table = pin.children(holder).next().unwrap().children(kind).next().unwrap();
        super::table(&group, table, path, units.time, units.cap, unit)
    }

    fn close(found: &Table, expected: &Table) -> bool {
        let near = |a: &[f64], b: &[f64]| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() <= 1e-6 * y.abs());
        near(&found.slews, &expected.slews) && near(&found.loads, &expected.loads) && found.values.len() == expected.values.len() && found.values.iter().zip(&expected.values).all(|(a, b)| near(a, b))
    }

    #[test]
    fn table_on_its_own_load_axis_reads_back_equal() {
        let library = with_buf_2();
        let text = write(&library).unwrap();
        let arc = &library.cells[1].outputs[0].arcs[0];
        for (holder, kind, expected) in [
            ("timing", "cell_rise", &arc.cell_rise),
            ("timing", "cell_fall", &arc.cell_fall),
            ("timing", "rise_transition", &arc.rise_transition),
            ("timing", "fall_transition", &arc.fall_transition),
            ("internal_power", "rise_power", &arc.rise_power),
            ("internal_power", "fall_power", &arc.fall_power),
        ] {
            let found = read_back(&text, "yolt__buf_2", "X", holder, kind).unwrap();
            assert!(close(&found, expected), "{}: {:?} against {:?}", kind, found, expected);
        }
        let inverter = read_back(&text, "yolt__inv_1", "Y", "timing", "cell_rise").unwrap();
        assert!(close(&inverter, &library.cells[0].outputs[0].arcs[0].cell_rise));

        // the last load of buf_2 is twice the template's, and its column is found there
        let rise = read_back(&text, "yolt__buf_2", "X", "timing", "cell_rise").unwrap();
        assert!((rise.lookup(0.01e-9, 20e-15).unwrap() - 1.5 * 30e-12).abs() < 1e-18);
        assert!((rise.lookup(0.01e-9, 11e-15).unwrap() - 1.5 * 20e-12).abs() < 1e-18);
    }

    // Text of the first table KIND of buf_2 with one line changed
    fn changed(text: &str, kind: &str, old: &str, new: &str) -> String {
        let cell = text.find("cell (\"yolt__buf_2\")").unwrap();
        let at = cell + text[cell..].find(&format!("{} (", kind)).unwrap();
        let end = at + text[at..].find('}').unwrap();
        assert!(text[at..end].contains(old), "no '{}' in {}", old, &text[at..end]);
        format!("{}{}{}", &text[..at], text[at..end].replacen(old, new, 1), &text[end..])
    }

    #[test]
    fn table_takes_a_missing_index_from_its_template_and_refuses_a_garbled_one() {
        let text = write(&with_buf_2()).unwrap();
        let own_loads = "index_2 (\"0.002000000, 0.02000000\");";

        // without its own index_2, the table is on the template's loads
        let inherited = read_back(&changed(&text, "cell_fall", own_loads, ""), "yolt__buf_2", "X", "timing", "cell_fall").unwrap();
        assert_eq!(inherited.loads.len(), 2);
        assert!((inherited.loads[1] - 10e-15).abs() < 1e-24);
        let inherited = read_back(&changed(&text, "rise_power", "index_1 (\"0.01000000, 0.1000000\");", ""), "yolt__buf_2", "X", "internal_power", "rise_power").unwrap();
        assert!((inherited.slews[1] - 0.1e-9).abs() < 1e-21 && (inherited.loads[1] - 20e-15).abs() < 1e-24);

        for (kind, old, new, expected) in [
            ("cell_fall", own_loads, "index_2 (\"0.002000000, 0.02x000000\");", "cell_fall table: index_2: '0.02x000000' is not a number"),
            ("cell_fall", own_loads, "index_2 (\"\");", "cell_fall table: index_2: '' is not a number"),
            ("cell_fall", own_loads, "index_2 (\"0.02000000, 0.002000000\");", "cell_fall table: an index does not rise"),
            ("cell_fall", own_loads, "index_2 (\"0.002000000\");", "does not fit its 2 by 1 index"),
            ("cell_fall", "(\"delay_2x2\")", "(\"delay_3x3\")", "cell_fall table: no template 'delay_3x3' in the library"),
            ("cell_fall", "values", "value", "cell_fall table: no values"),
        ] {
            let error = read_back(&changed(&text, kind, old, new), "yolt__buf_2", "X", "timing", kind).unwrap_err();
            assert!(error.message.contains(expected), "{}: {}", expected, error);
        }

        // neither the table nor its template holds index_2
        let template = text.find("lu_table_template").unwrap();
        let bare = format!("{}{}", &text[..template], text[template..].replacen("index_2 (\"0.001000000, 0.01000000\");", "", 1));
        let error = read_back(&changed(&bare, "cell_fall", own_loads, ""), "yolt__buf_2", "X", "timing", "cell_fall").unwrap_err();
        assert!(error.message.contains("cell_fall table: no index_2 in the table or its template 'delay_2x2'"), "{}", error);

        // a template by load and then slew is refused, not read transposed
        let swapped = text
            .replacen("variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;", 1)
            .replacen("variable_2 : total_output_net_capacitance;", "variable_2 : input_net_transition;", 1);
        let error = read_back(&swapped, "yolt__buf_2", "X", "timing", "cell_rise").unwrap_err();
        assert!(error.message.contains("has variable_1 'total_output_net_capacitance'"), "{}", error);
    }

    #[test]
    fn constant_outputs_have_a_function_and_no_arc() {
        let mut library = library();
        let mut cell = library.cells[0].clone();
        cell.name = "yolt__conb_1".to_string();
        cell.inputs.clear();
        cell.leakage = vec![(String::new(), 0.26e-12)];
        cell.outputs = ["HI", "LO"]
            .iter()
            .zip(["1", "0"])
            .map(|(name, function)| OutputPin { name: name.to_string(), function: function.to_string(), max_capacitance: 10e-15, max_transition: 1.5e-9, arcs: Vec::new() })
            .collect();
        library.cells = vec![cell];
        let text = write(&library).unwrap();
        let group = parse(Path::new("conb.lib"), &text).unwrap();
        let cell = group.child("cell", "yolt__conb_1").unwrap();
        assert_eq!(cell.child("pin", "HI").unwrap().attribute("function"), Some("1"));
        assert_eq!(cell.child("pin", "LO").unwrap().attribute("function"), Some("0"));
        assert_eq!(cell.children("pin").map(|pin| pin.groups.len()).sum::<usize>(), 0);
        let leakage: Vec<&Group> = cell.children("leakage_power").collect();
        assert_eq!(leakage.len(), 1);
        assert_eq!(leakage[0].attribute("when"), None);
        assert_eq!(leakage[0].attribute("value"), Some("0.0002600000"));
        assert_eq!(cell.attribute("cell_leakage_power"), Some("0.0002600000"));
        assert_eq!(cell.children("pg_pin").count(), 4);
    }
}
