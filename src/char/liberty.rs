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
    pub timing_type:     String,
    pub cell_rise:       Table,
    pub cell_fall:       Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub rise_power:      Table,
    pub fall_power:      Table,
}

// A table of one variable, the slew of the pin itself or of its related pin
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub slews:  Vec<f64>,
    pub values: Vec<f64>,
}

impl Curve {
    fn check(&self, what: &str) -> Result<()> {
        if self.slews.is_empty() || self.values.len() != self.slews.len() {
            return Err(Error::new(format!("{}: {} values do not fit an index of {}", what, self.values.len(), self.slews.len())));
        }
        if self.slews.windows(2).any(|pair| pair[1] <= pair[0]) {
            return Err(Error::new(format!("{}: an index does not rise", what)));
        }
        if self.values.iter().any(|value| !value.is_finite()) {
            return Err(Error::new(format!("{}: a value is not finite", what)));
        }
        Ok(())
    }
}

// A setup or hold table by data slew (index_1) and clock slew (index_2)
#[derive(Debug, Clone, PartialEq)]
pub struct ConstraintTable {
    pub data_slews:  Vec<f64>,
    pub clock_slews: Vec<f64>,
    pub values:      Vec<Vec<f64>>,
}

impl ConstraintTable {
    fn as_table(&self) -> Table {
        Table { slews: self.data_slews.clone(), loads: self.clock_slews.clone(), values: self.values.clone() }
    }
}

// Energy of an input's own edges in the states that `when` names, by its slew
#[derive(Debug, Clone, PartialEq)]
pub struct InputPower {
    pub when: String,
    pub rise: Curve,
    pub fall: Curve,
}

// setup_rising or hold_rising of a data pin on its clock: rise_constraint for data rising, fall_constraint for
// data falling
#[derive(Debug, Clone, PartialEq)]
pub struct Constraint {
    pub related:     String,
    pub timing_type: String,
    pub rise:        ConstraintTable,
    pub fall:        ConstraintTable,
}

// min_pulse_width of a clock pin by its slew: rise_constraint for the high pulse, fall_constraint for the low
#[derive(Debug, Clone, PartialEq)]
pub struct PulseWidth {
    pub high: Curve,
    pub low:  Curve,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InputPin {
    pub name:             String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub max_transition:   f64,
    pub clock:            bool,
    pub power:            Vec<InputPower>,
    pub constraints:      Vec<Constraint>,
    pub pulse:            Option<PulseWidth>,
}

impl InputPin {
    pub fn plain(name: &str, rise_capacitance: f64, fall_capacitance: f64, max_transition: f64) -> InputPin {
        InputPin { name: name.to_string(), rise_capacitance, fall_capacitance, max_transition, clock: false, power: Vec::new(), constraints: Vec::new(), pulse: None }
    }
}

// Liberty's ff group: the state and its complement, stored from next_state on clocked_on
#[derive(Debug, Clone, PartialEq)]
pub struct Ff {
    pub state:      String,
    pub inverted:   String,
    pub next_state: String,
    pub clocked_on: String,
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
    pub ff:       Option<Ff>,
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
    write_grid(text, indent, group, template, table, (TIME_UNIT, CAP_UNIT), unit);
}

fn write_grid(text: &mut String, indent: &str, group: &str, template: &str, table: &Table, index_units: (f64, f64), unit: f64) {
    let _ = writeln!(text, "{}{} (\"{}\") {{", indent, group, template);
    let _ = writeln!(text, "{}    index_1 (\"{}\");", indent, list(&table.slews, index_units.0));
    let _ = writeln!(text, "{}    index_2 (\"{}\");", indent, list(&table.loads, index_units.1));
    let rows: Vec<String> = table.values.iter().map(|row| format!("{}        \"{}\"", indent, list(row, unit))).collect();
    let _ = writeln!(text, "{}    values ( \\\n{} );", indent, rows.join(", \\\n"));
    let _ = writeln!(text, "{}}}", indent);
}

fn write_curve(text: &mut String, indent: &str, group: &str, template: &str, curve: &Curve, unit: f64) {
    let _ = writeln!(text, "{}{} (\"{}\") {{", indent, group, template);
    let _ = writeln!(text, "{}    index_1 (\"{}\");", indent, list(&curve.slews, TIME_UNIT));
    let _ = writeln!(text, "{}    values (\"{}\");", indent, list(&curve.values, unit));
    let _ = writeln!(text, "{}}}", indent);
}

// Templates beyond the library's 7 by 7 pair, each named by its kind and size and indexed as its first table
struct Templates {
    written: Vec<(String, String)>,
}

impl Templates {
    fn add(&mut self, name: String, text: String) -> String {
        if !self.written.iter().any(|(known, _)| *known == name) {
            self.written.push((name.clone(), text));
        }
        name
    }

    fn delay(&mut self, library: &Library, table: &Table, energy: bool) -> String {
        let (kind, group, variable_1) = if energy { ("energy", "power_lut_template", "input_transition_time") } else { ("delay", "lu_table_template", "input_net_transition") };
        let name = format!("{}_{}x{}", kind, table.slews.len(), table.loads.len());
        if table.slews.len() == library.slews.len() && table.loads.len() == library.loads.len() {
            return name;
        }
        let text = format!(
            "    {} (\"{}\") {{\n        variable_1 : {};\n        variable_2 : total_output_net_capacitance;\n        index_1 (\"{}\");\n        index_2 (\"{}\");\n    }}\n",
            group,
            name,
            variable_1,
            list(&table.slews, TIME_UNIT),
            list(&table.loads, CAP_UNIT)
        );
        self.add(name, text)
    }

    fn energy(&mut self, curve: &Curve) -> String {
        let name = format!("energy_{}", curve.slews.len());
        let text = format!("    power_lut_template (\"{}\") {{\n        variable_1 : input_transition_time;\n        index_1 (\"{}\");\n    }}\n", name, list(&curve.slews, TIME_UNIT));
        self.add(name, text)
    }

    fn constraint(&mut self, table: &ConstraintTable) -> String {
        let name = format!("constraint_{}x{}", table.data_slews.len(), table.clock_slews.len());
        let text = format!(
            "    lu_table_template (\"{}\") {{\n        variable_1 : constrained_pin_transition;\n        variable_2 : related_pin_transition;\n        index_1 (\"{}\");\n        index_2 (\"{}\");\n    }}\n",
            name,
            list(&table.data_slews, TIME_UNIT),
            list(&table.clock_slews, TIME_UNIT)
        );
        self.add(name, text)
    }

    fn pulse(&mut self, curve: &Curve) -> String {
        let name = format!("pulse_{}", curve.slews.len());
        let text = format!("    lu_table_template (\"{}\") {{\n        variable_1 : related_pin_transition;\n        index_1 (\"{}\");\n    }}\n", name, list(&curve.slews, TIME_UNIT));
        self.add(name, text)
    }
}

// Tables of an arc: the template's size for a combinational arc; a clock arc may stop short of the template's
// slews, where the clock no longer works.
fn check_arc(library: &Library, cell: &Cell, pin: &OutputPin, arc: &Arc) -> Result<()> {
    if !matches!(arc.timing_type.as_str(), "combinational" | "rising_edge") {
        return Err(Error::new(format!("{} {} from {}: timing_type '{}' is not written", cell.name, pin.name, arc.related, arc.timing_type)));
    }
    let shorter = arc.timing_type == "rising_edge";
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
        let slews_fit = table.slews.len() == library.slews.len() || (shorter && table.slews.len() < library.slews.len());
        if !slews_fit || table.loads.len() != library.loads.len() {
            return Err(Error::new(format!(
                "{}: {} slews by {} loads, where its template has {} by {}",
                at,
                table.slews.len(),
                table.loads.len(),
                library.slews.len(),
                library.loads.len()
            )));
        }
        if table.slews != arc.cell_rise.slews {
            return Err(Error::new(format!("{}: its slews differ from those of cell_rise", at)));
        }
    }
    Ok(())
}

fn check_input(cell: &Cell, pin: &InputPin) -> Result<()> {
    for power in &pin.power {
        power.rise.check(&format!("{} {} when {}: rise_power", cell.name, pin.name, power.when))?;
        power.fall.check(&format!("{} {} when {}: fall_power", cell.name, pin.name, power.when))?;
    }
    for constraint in &pin.constraints {
        if !matches!(constraint.timing_type.as_str(), "setup_rising" | "hold_rising") {
            return Err(Error::new(format!("{} {} on {}: timing_type '{}' is not written", cell.name, pin.name, constraint.related, constraint.timing_type)));
        }
        for (what, table) in [("rise_constraint", &constraint.rise), ("fall_constraint", &constraint.fall)] {
            table.as_table().check(&format!("{} {} {} on {}: {}", cell.name, pin.name, constraint.timing_type, constraint.related, what))?;
        }
        if constraint.rise.data_slews != constraint.fall.data_slews || constraint.rise.clock_slews != constraint.fall.clock_slews {
            return Err(Error::new(format!("{} {} {} on {}: rise and fall constraints differ in their index", cell.name, pin.name, constraint.timing_type, constraint.related)));
        }
    }
    if let Some(pulse) = &pin.pulse {
        if !pin.clock {
            return Err(Error::new(format!("{} {}: a pulse width on a pin that is no clock", cell.name, pin.name)));
        }
        pulse.high.check(&format!("{} {} min_pulse_width: rise_constraint", cell.name, pin.name))?;
        pulse.low.check(&format!("{} {} min_pulse_width: fall_constraint", cell.name, pin.name))?;
    }
    Ok(())
}

pub fn write(library: &Library) -> Result<String> {
    let template = Table { slews: library.slews.clone(), loads: library.loads.clone(), values: vec![vec![0.0; library.loads.len()]; library.slews.len()] };
    template.check(&format!("{}: the template", library.name))?;
    for cell in &library.cells {
        for pin in &cell.outputs {
            for arc in &pin.arcs {
                check_arc(library, cell, pin, arc)?;
            }
        }
        for pin in &cell.inputs {
            check_input(cell, pin)?;
        }
        if let Some(ff) = &cell.ff {
            if !cell.inputs.iter().any(|pin| pin.name == ff.clocked_on && pin.clock) {
                return Err(Error::new(format!("{}: ff clocked_on '{}' is no input with clock : true", cell.name, ff.clocked_on)));
            }
        }
    }
    let mut templates = Templates { written: Vec::new() };
    let mut body = String::new();
    for cell in &library.cells {
        write_cell(&mut body, library, cell, &mut templates);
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

    for (_, template) in &templates.written {
        text.push_str(template);
    }
    text.push_str(&body);
    let _ = writeln!(text, "}}");
    Ok(text)
}

fn write_cell(text: &mut String, library: &Library, cell: &Cell, templates: &mut Templates) {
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
    if let Some(ff) = &cell.ff {
        let _ = writeln!(text, "        ff (\"{}\", \"{}\") {{", ff.state, ff.inverted);
        let _ = writeln!(text, "            clocked_on : \"{}\";", ff.clocked_on);
        let _ = writeln!(text, "            next_state : \"{}\";", ff.next_state);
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
        if pin.clock {
            let _ = writeln!(text, "            clock : true;");
        }
        let _ = writeln!(text, "            related_power_pin : \"{}\";", power);
        let _ = writeln!(text, "            related_ground_pin : \"{}\";", ground);
        let capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2.0;
        let _ = writeln!(text, "            capacitance : {};", number(capacitance / CAP_UNIT));
        let _ = writeln!(text, "            rise_capacitance : {};", number(pin.rise_capacitance / CAP_UNIT));
        let _ = writeln!(text, "            fall_capacitance : {};", number(pin.fall_capacitance / CAP_UNIT));
        let _ = writeln!(text, "            max_transition : {};", number(pin.max_transition / TIME_UNIT));
        for power in &pin.power {
            let _ = writeln!(text, "            internal_power () {{");
            if !power.when.is_empty() {
                let _ = writeln!(text, "                when : \"{}\";", power.when);
            }
            let indent = "                ";
            let template = templates.energy(&power.rise);
            write_curve(text, indent, "rise_power", &template, &power.rise, ENERGY_UNIT);
            let template = templates.energy(&power.fall);
            write_curve(text, indent, "fall_power", &template, &power.fall, ENERGY_UNIT);
            let _ = writeln!(text, "            }}");
        }
        if let Some(pulse) = &pin.pulse {
            let _ = writeln!(text, "            timing () {{");
            let _ = writeln!(text, "                related_pin : \"{}\";", pin.name);
            let _ = writeln!(text, "                timing_type : min_pulse_width;");
            let indent = "                ";
            let template = templates.pulse(&pulse.high);
            write_curve(text, indent, "rise_constraint", &template, &pulse.high, TIME_UNIT);
            let template = templates.pulse(&pulse.low);
            write_curve(text, indent, "fall_constraint", &template, &pulse.low, TIME_UNIT);
            let _ = writeln!(text, "            }}");
        }
        for constraint in &pin.constraints {
            let _ = writeln!(text, "            timing () {{");
            let _ = writeln!(text, "                related_pin : \"{}\";", constraint.related);
            let _ = writeln!(text, "                timing_type : {};", constraint.timing_type);
            let indent = "                ";
            for (group, table) in [("rise_constraint", &constraint.rise), ("fall_constraint", &constraint.fall)] {
                let template = templates.constraint(table);
                write_grid(text, indent, group, &template, &table.as_table(), (TIME_UNIT, TIME_UNIT), TIME_UNIT);
            }
            let _ = writeln!(text, "            }}");
        }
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
            let _ = writeln!(text, "                timing_type : {};", arc.timing_type);
            let indent = "                ";
            let template = templates.delay(library, &arc.cell_rise, false);
            write_table(text, indent, "cell_rise", &template, &arc.cell_rise, TIME_UNIT);
            write_table(text, indent, "rise_transition", &template, &arc.rise_transition, TIME_UNIT);
            write_table(text, indent, "cell_fall", &template, &arc.cell_fall, TIME_UNIT);
            write_table(text, indent, "fall_transition", &template, &arc.fall_transition, TIME_UNIT);
            let _ = writeln!(text, "            }}");
        }
        for arc in &pin.arcs {
            let _ = writeln!(text, "            internal_power () {{");
            let _ = writeln!(text, "                related_pin : \"{}\";", arc.related);
            let indent = "                ";
            let template = templates.delay(library, &arc.rise_power, true);
            write_table(text, indent, "rise_power", &template, &arc.rise_power, ENERGY_UNIT);
            write_table(text, indent, "fall_power", &template, &arc.fall_power, ENERGY_UNIT);
            let _ = writeln!(text, "            }}");
        }
        let _ = writeln!(text, "        }}");
    }
    let _ = writeln!(text, "    }}");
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

// A table of one or two variables as its template names them, each index in SI units by its variable
#[derive(Debug, Clone, PartialEq)]
pub struct Indexed {
    pub variables: Vec<String>,
    pub indexes:   Vec<Vec<f64>>,
    pub values:    Vec<Vec<f64>>,
}

fn variable_unit(variable: &str, units: &Units) -> Option<f64> {
    match variable {
        "input_net_transition" | "input_transition_time" | "related_pin_transition" | "constrained_pin_transition" => Some(units.time),
        "total_output_net_capacitance" => Some(units.cap),
        _ => None,
    }
}

pub fn indexed(library: &Group, group: &Group, path: &Path, units: &Units, value_unit: f64) -> Result<Indexed> {
    let at = |what: &str| Error::at(path, group.line, format!("{} table: {}", group.kind, what));
    let template = template(library, group, path)?;
    let mut variables = Vec::new();
    let mut indexes = Vec::new();
    for number in 1..=3 {
        let Some(variable) = template.attribute(&format!("variable_{}", number)) else { break };
        let unit = variable_unit(variable, units).ok_or_else(|| at(&format!("template '{}' has variable_{} '{}', which is not read", template.name(), number, variable)))?;
        let key = format!("index_{}", number);
        let values = group.values(&key).or_else(|| template.values(&key)).ok_or_else(|| at(&format!("no {} in the table or its template '{}'", key, template.name())))?;
        let index = numbers(&values.join(",")).map_err(|error| at(&format!("{}: {}", key, error.message)))?;
        if index.iter().any(|value| !value.is_finite()) {
            return Err(at(&format!("{}: an index is not finite", key)));
        }
        if index.is_empty() || index.windows(2).any(|pair| pair[1] <= pair[0]) {
            return Err(at(&format!("{} does not rise", key)));
        }
        variables.push(variable.to_string());
        indexes.push(index.into_iter().map(|value| value * unit).collect::<Vec<f64>>());
    }
    if !(1..=2).contains(&variables.len()) {
        return Err(at(&format!("template '{}' has {} variables where one or two are read", template.name(), variables.len())));
    }
    let rows = group.values("values").ok_or_else(|| at("no values"))?;
    let values: Vec<Vec<f64>> = rows
        .iter()
        .map(|row| numbers(row).map(|row| row.into_iter().map(|value| value * value_unit).collect()).map_err(|error| at(&format!("values: {}", error.message))))
        .collect::<Result<_>>()?;
    let (count, width) = if indexes.len() == 1 { (1, indexes[0].len()) } else { (indexes[0].len(), indexes[1].len()) };
    if values.len() != count || values.iter().any(|row| row.len() != width) || values.iter().flatten().any(|value| !value.is_finite()) {
        return Err(at(&format!("values do not fit an index of {}", indexes.iter().map(|index| index.len().to_string()).collect::<Vec<_>>().join(" by "))));
    }
    Ok(Indexed { variables, indexes, values })
}

// A setup or hold table by data and clock slew, in either order of its template
pub fn constraint_table(library: &Group, group: &Group, path: &Path, units: &Units) -> Result<ConstraintTable> {
    let table = indexed(library, group, path, units, units.time)?;
    let names: Vec<&str> = table.variables.iter().map(String::as_str).collect();
    match names.as_slice() {
        ["constrained_pin_transition", "related_pin_transition"] => {
            Ok(ConstraintTable { data_slews: table.indexes[0].clone(), clock_slews: table.indexes[1].clone(), values: table.values })
        }
        ["related_pin_transition", "constrained_pin_transition"] => {
            let values = (0..table.indexes[1].len()).map(|data| table.values.iter().map(|row| row[data]).collect()).collect();
            Ok(ConstraintTable { data_slews: table.indexes[1].clone(), clock_slews: table.indexes[0].clone(), values })
        }
        _ => Err(Error::at(path, group.line, format!("{} table: variables {} where a data slew and a clock slew are expected", group.kind, names.join(" and ")))),
    }
}

// A table of one slew
pub fn curve(library: &Group, group: &Group, path: &Path, units: &Units, value_unit: f64) -> Result<Curve> {
    let table = indexed(library, group, path, units, value_unit)?;
    if table.indexes.len() != 1 || units.time != variable_unit(&table.variables[0], units).unwrap_or(0.0) {
        return Err(Error::at(path, group.line, format!("{} table: variables {} where one slew is expected", group.kind, table.variables.join(" and "))));
    }
    Ok(Curve { slews: table.indexes[0].clone(), values: table.values[0].clone() })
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
            timing_type: "combinational".to_string(),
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
                inputs: vec![InputPin::plain("A", 2.6e-15, 2.4e-15, 1.5e-9)],
                outputs: vec![OutputPin { name: "Y".to_string(), function: "(!A)".to_string(), max_capacitance: 10e-15, max_transition: 1.5e-9, arcs: vec![arc] }],
                leakage: vec![("!A".to_string(), 0.24e-12), ("A".to_string(), 2.7e-12)],
                ff: None,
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

    // -----------------------------------------------------------------
    // Flip-flops
    // -----------------------------------------------------------------

    fn curve(values: [f64; 2]) -> Curve {
        Curve { slews: vec![0.01e-9, 0.1e-9], values: values.to_vec() }
    }

    fn constraint(base: f64) -> ConstraintTable {
        ConstraintTable { data_slews: vec![0.01e-9, 0.1e-9], clock_slews: vec![0.01e-9, 0.05e-9], values: vec![vec![base, base + 2e-12], vec![base + 10e-12, base + 12e-12]] }
    }

    // A flop whose clock works at the first slew only, so that its rising_edge tables have one row
    fn with_flop() -> Library {
        let mut library = library();
        let mut cell = library.cells[0].clone();
        cell.name = "yolt__tspcff_1".to_string();
        cell.comment = "ff IQ IQ_N next_state D clocked_on CLK, Q = IQ".to_string();
        let row = |table: &Table| Table { slews: table.slews[..1].to_vec(), loads: table.loads.clone(), values: table.values[..1].to_vec() };
        let arc = cell.outputs[0].arcs[0].clone();
        let arc = Arc {
            related: "CLK".to_string(),
            sense: "non_unate".to_string(),
            timing_type: "rising_edge".to_string(),
            cell_rise: row(&arc.cell_rise),
            cell_fall: row(&arc.cell_fall),
            rise_transition: row(&arc.rise_transition),
            fall_transition: row(&arc.fall_transition),
            rise_power: row(&arc.rise_power),
            fall_power: row(&arc.fall_power),
        };
        cell.outputs = vec![OutputPin { name: "Q".to_string(), function: "IQ".to_string(), max_capacitance: 10e-15, max_transition: 1.5e-9, arcs: vec![arc] }];
        let clock_slews = vec![0.01e-9];
        cell.inputs = vec![
            InputPin {
                clock: true,
                power: vec![
                    InputPower { when: "D&Q".to_string(), rise: Curve { slews: clock_slews.clone(), values: vec![-4e-15] }, fall: Curve { slews: clock_slews.clone(), values: vec![4e-15] } },
                    InputPower { when: "!D&!Q".to_string(), rise: Curve { slews: clock_slews.clone(), values: vec![9e-15] }, fall: Curve { slews: clock_slews.clone(), values: vec![16e-15] } },
                ],
                pulse: Some(PulseWidth { high: curve([87e-12, 204e-12]), low: curve([113e-12, 205e-12]) }),
                ..InputPin::plain("CLK", 3.9e-15, 3.8e-15, 0.01e-9)
            },
            InputPin {
                power: vec![InputPower { when: String::new(), rise: curve([2e-15, 1.8e-15]), fall: curve([8.7e-15, 8.6e-15]) }],
                constraints: vec![
                    Constraint { related: "CLK".to_string(), timing_type: "setup_rising".to_string(), rise: constraint(-3e-12), fall: constraint(119e-12) },
                    Constraint { related: "CLK".to_string(), timing_type: "hold_rising".to_string(), rise: constraint(36e-12), fall: constraint(-72e-12) },
                ],
                ..InputPin::plain("D", 1.9e-15, 1.9e-15, 0.1e-9)
            },
        ];
        cell.leakage = vec![("!CLK&!D&!Q".to_string(), 0.73e-9), ("CLK&D&Q".to_string(), 7.1e-12)];
        cell.ff = Some(Ff { state: "IQ".to_string(), inverted: "IQ_N".to_string(), next_state: "D".to_string(), clocked_on: "CLK".to_string() });
        library.cells.push(cell);
        library
    }

    fn flop_group(text: &str) -> (Group, Units) {
        let path = Path::new("flop.lib");
        let group = parse(path, text).unwrap();
        let units = units(&group, path).unwrap();
        (group, units)
    }

    #[test]
    fn a_flop_has_its_ff_group_clock_and_timing_groups() {
        let text = write(&with_flop()).unwrap();
        let (library, units) = flop_group(&text);
        let cell = library.child("cell", "yolt__tspcff_1").unwrap();
        let ff = cell.child("ff", "IQ").unwrap();
        assert_eq!(ff.arguments, vec!["IQ".to_string(), "IQ_N".to_string()]);
        assert_eq!((ff.attribute("clocked_on"), ff.attribute("next_state")), (Some("CLK"), Some("D")));

        let clock = cell.child("pin", "CLK").unwrap();
        assert_eq!(clock.attribute("clock"), Some("true"));
        assert_eq!(clock.attribute("max_transition"), Some("0.01000000"));
        let whens: Vec<&str> = clock.children("internal_power").map(|group| group.attribute("when").unwrap()).collect();
        assert_eq!(whens, vec!["D&Q", "!D&!Q"]);
        let pulse = clock.children("timing").next().unwrap();
        assert_eq!((pulse.attribute("related_pin"), pulse.attribute("timing_type")), (Some("CLK"), Some("min_pulse_width")));
        let high = super::curve(&library, pulse.children("rise_constraint").next().unwrap(), Path::new("flop.lib"), &units, units.time).unwrap();
        let low = super::curve(&library, pulse.children("fall_constraint").next().unwrap(), Path::new("flop.lib"), &units, units.time).unwrap();
        assert!((high.values[1] - 204e-12).abs() < 1e-18 && (low.values[0] - 113e-12).abs() < 1e-18, "{:?} {:?}", high, low);

        let data = cell.child("pin", "D").unwrap();
        assert_eq!(data.attribute("clock"), None);
        let kinds: Vec<&str> = data.children("timing").map(|group| group.attribute("timing_type").unwrap()).collect();
        assert_eq!(kinds, vec!["setup_rising", "hold_rising"]);
        let hold = data.children("timing").nth(1).unwrap();
        let table = constraint_table(&library, hold.children("fall_constraint").next().unwrap(), Path::new("flop.lib"), &units).unwrap();
        assert!(close(&table.as_table(), &constraint(-72e-12).as_table()), "{:?}", table);
        assert_eq!(data.children("internal_power").next().unwrap().attribute("when"), None);

        let timing = cell.child("pin", "Q").unwrap().children("timing").next().unwrap();
        assert_eq!((timing.attribute("timing_type"), timing.attribute("timing_sense")), (Some("rising_edge"), Some("non_unate")));
        let rise = super::table(&library, timing.children("cell_rise").next().unwrap(), Path::new("flop.lib"), units.time, units.cap, units.time).unwrap();
        assert_eq!(rise.slews.len(), 1);
        assert!((rise.values[0][1] - 30e-12).abs() < 1e-18);
        for template in ["delay_1x2", "energy_1x2", "energy_1", "energy_2", "pulse_2", "constraint_2x2"] {
            assert_eq!(library.groups.iter().filter(|group| group.name() == template).count(), 1, "{}", template);
        }
        assert_eq!(cell.attribute("cell_leakage_power"), Some("0.3685500"));

        // the inverter's text is the same with or without a flop beside it
        let alone = write(&library_of(vec![with_flop().cells[0].clone()])).unwrap();
        let inverter = |text: &str| {
            let start = text.find("/* Y = !A */").unwrap();
            text[start..start + text[start..].find("\n    }\n").unwrap()].to_string()
        };
        assert_eq!(inverter(&alone), inverter(&text));
        assert!(!alone.contains("constraint_2x2") && !alone.contains("clock : true"));
    }

    fn library_of(cells: Vec<Cell>) -> Library {
        Library { cells, ..library() }
    }

    #[test]
    fn refuses_flops_with_wrong_groups() {
        let mut unclocked = with_flop();
        unclocked.cells[1].ff.as_mut().unwrap().clocked_on = "D".to_string();
        assert!(write(&unclocked).unwrap_err().message.contains("yolt__tspcff_1: ff clocked_on 'D' is no input with clock : true"));

        let mut pulse = with_flop();
        pulse.cells[1].inputs[1].pulse = pulse.cells[1].inputs[0].pulse.clone();
        assert!(write(&pulse).unwrap_err().message.contains("yolt__tspcff_1 D: a pulse width on a pin that is no clock"));

        let mut long = with_flop();
        let arc = &mut long.cells[1].outputs[0].arcs[0];
        arc.cell_fall = Table { slews: vec![0.01e-9, 0.1e-9, 1e-9], loads: arc.cell_fall.loads.clone(), values: vec![vec![1e-12; 2]; 3] };
        assert!(write(&long).unwrap_err().message.contains("cell_fall: 3 slews by 2 loads, where its template has 2 by 2"));

        let mut uneven = with_flop();
        uneven.cells[1].outputs[0].arcs[0].fall_power = uneven.cells[0].outputs[0].arcs[0].fall_power.clone();
        assert!(write(&uneven).unwrap_err().message.contains("fall_power: its slews differ from those of cell_rise"));

        let mut kind = with_flop();
        kind.cells[1].outputs[0].arcs[0].timing_type = "falling_edge".to_string();
        assert!(write(&kind).unwrap_err().message.contains("timing_type 'falling_edge' is not written"));
        let mut kind = with_flop();
        kind.cells[1].inputs[1].constraints[0].timing_type = "setup_falling".to_string();
        assert!(write(&kind).unwrap_err().message.contains("timing_type 'setup_falling' is not written"));

        let mut index = with_flop();
        index.cells[1].inputs[1].constraints[1].fall.clock_slews[1] = 0.2e-9;
        assert!(write(&index).unwrap_err().message.contains("hold_rising on CLK: rise and fall constraints differ in their index"));
        let mut short = with_flop();
        short.cells[1].inputs[1].constraints[0].rise.values.pop();
        assert!(write(&short).unwrap_err().message.contains("setup_rising on CLK: rise_constraint: a table of 1 rows does not fit its 2 by 2 index"));
        let mut curve = with_flop();
        curve.cells[1].inputs[0].power[0].fall.values.push(1e-15);
        assert!(write(&curve).unwrap_err().message.contains("CLK when D&Q: fall_power: 2 values do not fit an index of 1"));
        let mut falling = with_flop();
        falling.cells[1].inputs[0].pulse.as_mut().unwrap().low.slews.reverse();
        assert!(write(&falling).unwrap_err().message.contains("min_pulse_width: fall_constraint: an index does not rise"));
        let mut infinite = with_flop();
        infinite.cells[1].inputs[1].power[0].rise.values[0] = f64::NAN;
        assert!(write(&infinite).unwrap_err().message.contains("rise_power: a value is not finite"));
    }

    #[test]
    fn reads_constraint_tables_in_either_order_and_refuses_garbled_ones() {
        let text = write(&with_flop()).unwrap();
        let path = Path::new("flop.lib");
        let read = |text: &str, kind: &str| -> Result<ConstraintTable> {
            let (library, units) = flop_group(text);
            let data = library.child("cell", "yolt__tspcff_1").unwrap().child("pin", "D").unwrap();
            let group = data.children("timing").next().unwrap().children(kind).next().unwrap();
            constraint_table(&library, group, path, &units)
        };
        let expected = constraint(119e-12);
        assert!(close(&read(&text, "fall_constraint").unwrap().as_table(), &expected.as_table()));

        // the kit's order: clock slew first, data slew second, values by clock slew
        let at = text.find("fall_constraint (\"constraint_2x2\")").unwrap();
        let end = at + text[at..].find('}').unwrap();
        let kit = format!(
            "{}fall_constraint (\"clock_first\") {{\n index_1 (\"0.01, 0.05\");\n index_2 (\"0.01, 0.1\");\n values (\"0.119, 0.129\", \"0.121, 0.131\");\n{}",
            &text[..at],
            &text[end..]
        );
        let kit = kit.replacen("    lu_table_template (\"constraint_2x2\")", "    lu_table_template (\"clock_first\") {\n        variable_1 : related_pin_transition;\n        variable_2 : constrained_pin_transition;\n    }\n    lu_table_template (\"constraint_2x2\")", 1);
        assert!(close(&read(&kit, "fall_constraint").unwrap().as_table(), &expected.as_table()), "{:?}", read(&kit, "fall_constraint"));

        for (old, new, message) in [
            ("variable_1 : constrained_pin_transition;", "variable_1 : total_output_net_capacitance;", "variables total_output_net_capacitance and related_pin_transition where a data slew and a clock slew are expected"),
            ("variable_1 : constrained_pin_transition;", "variable_1 : output_voltage;", "has variable_1 'output_voltage', which is not read"),
            ("\"0.1190000, 0.1210000\"", "\"0.1190000\"", "values do not fit an index of 2 by 2"),
            ("\"0.1190000, 0.1210000\"", "\"0.11x0000, 0.1210000\"", "values: '0.11x0000' is not a number"),
            ("(\"constraint_2x2\") {\n                    index_1 (\"0.01000000, 0.1000000\");", "(\"constraint_2x2\") {\n                    index_1 (\"0.1000000, 0.01000000\");", "index_1 does not rise"),
            ("(\"constraint_2x2\") {\n                    index_1 (\"0.01000000, 0.1000000\");", "(\"constraint_2x2\") {\n                    index_1 (\"0.01000000, nan\");", "index_1: an index is not finite"),
            ("(\"constraint_2x2\") {\n                    index_1 (\"0.01000000, 0.1000000\");", "(\"constraint_2x2\") {\n                    index_1 (\"nan, 0.1000000\");", "index_1: an index is not finite"),
        ] {
            let at = text.find("fall_constraint (\"constraint_2x2\")").unwrap();
            let changed = if old.starts_with("variable") { text.replacen(old, new, 1) } else { format!("{}{}", &text[..at], text[at..].replacen(old, new, 1)) };
            assert_ne!(changed, text, "{}", old);
            let error = read(&changed, "fall_constraint").unwrap_err();
            assert!(error.message.contains(message), "{}: {}", message, error);
        }

        // a pulse width read as a table of two slews is refused
        let (library, units) = flop_group(&text);
        let data = library.child("cell", "yolt__tspcff_1").unwrap().child("pin", "D").unwrap();
        let setup = data.children("timing").next().unwrap().children("rise_constraint").next().unwrap();
        assert!(super::curve(&library, setup, path, &units, units.time).unwrap_err().message.contains("where one slew is expected"));
    }
}
