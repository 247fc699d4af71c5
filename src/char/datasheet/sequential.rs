// ---------------------------------------------------------------------------
// sequential.rs: flip-flop pages beside the kit's flip-flop
// ---------------------------------------------------------------------------

use super::{ff, fj, kit_heading, provenance, ps, pw, table, KitLiberty, Page, POINTS};
use crate::char::function;
use crate::char::liberty::{self, Group, Table};
use crate::error::{Error, Result};
use std::fmt::Write;

// Setup, hold and pulse width at the middle point, with data and clock at the same slew
pub const CONSTRAINT_POINT: (f64, f64) = POINTS[1];
// Clock energy at the least load of the grid and at the middle point, both at the middle point's slew
pub const LIGHT_LOAD_F:     f64 = 0.5e-15;
pub const ENERGY_POINTS:    [(f64, f64); 2] = [(POINTS[1].0, LIGHT_LOAD_F), POINTS[1]];

// The constraints in the order of FlopFigures: timing type and whether data rises
pub const CONSTRAINTS: [(&str, bool); 4] = [("setup_rising", true), ("setup_rising", false), ("hold_rising", true), ("hold_rising", false)];

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct ClockToOutput {
    pub rise_delay:      f64,
    pub fall_delay:      f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
}

// Energy of one clock cycle less leakage: with data and output steady low and high, and with data toggling
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct CycleEnergy {
    pub steady:   [f64; 2],
    pub toggling: f64,
}

// One cell at one corner. Constraints are setup of data rising and falling, then hold of data rising and
// falling; pulse widths are the clock high and low; charges are of the rising and the falling input.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct FlopFigures {
    pub clock_to_output: Vec<ClockToOutput>,
    pub constraints:     [f64; 4],
    pub pulse:           [f64; 2],
    pub data_charge:     [f64; 2],
    pub clock_charge:    [f64; 2],
    pub energy:          Vec<CycleEnergy>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct FlopMeasured {
    pub clock:  String,
    pub data:   String,
    pub output: String,
    pub cells:  [FlopFigures; 2],
}

// ---------------------------------------------------------------------------
// Worst leakage and ratios
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct LeakageSummary {
    pub worst: [(String, f64); 2],
    pub ratio: (String, f64),
}

// The state of highest leakage of each cell, and the state in which the first cell leaks most against the
// second. The first state wins a tie.
pub fn leakage_summary(leakage: &[(Vec<(String, bool)>, [f64; 2])], names: [&str; 2]) -> Result<LeakageSummary> {
    if leakage.is_empty() {
        return Err(Error::new(format!("{} and {}: no leakage state to compare", names[0], names[1])));
    }
    let mut worst: [Option<(String, f64)>; 2] = [None, None];
    let mut ratio: Option<(String, f64)> = None;
    for (state, powers) in leakage {
        let label = function::minterm(state);
        for (slot, power) in powers.iter().enumerate() {
            if !power.is_finite() {
                return Err(Error::new(format!("{}: leakage {:e} W in state {} is not a number", names[slot], power, label)));
            }
            if worst[slot].as_ref().is_none_or(|(_, known)| *power > *known) {
                worst[slot] = Some((label.clone(), *power));
            }
        }
        if powers[1] <= 0.0 {
            return Err(Error::new(format!("{} leaks {:e} W in state {}, so no ratio can be formed", names[1], powers[1], label)));
        }
        let value = powers[0] / powers[1];
        if ratio.as_ref().is_none_or(|(_, known)| value > *known) {
            ratio = Some((label, value));
        }
    }
    let [Some(first), Some(second)] = worst else { unreachable!("a state was read") };
    Ok(LeakageSummary { worst: [first, second], ratio: ratio.expect("a state was read") })
}

// Energy of the first cell over the second's
pub fn energy_ratio(ours: f64, kit: f64, what: &str) -> Result<f64> {
    if !(kit > 0.0 && ours.is_finite()) {
        return Err(Error::new(format!("{}: no ratio of {:e} J over {:e} J", what, ours, kit)));
    }
    Ok(ours / kit)
}

// ---------------------------------------------------------------------------
// The kit's Liberty values
// ---------------------------------------------------------------------------

impl KitLiberty {
    fn pin(&self, cell: &str, pin: &str) -> Result<&Group> {
        self.cell(cell)?.child("pin", pin).ok_or_else(|| Error::new(format!("{}: {} has no pin {}", self.path.display(), cell, pin)))
    }

    // The one timing group of a pin with the related pin and timing type
    fn timing_group(&self, cell: &str, pin: &str, related: &str, timing_type: &str) -> Result<&Group> {
        let found: Vec<&Group> = self
            .pin(cell, pin)?
            .children("timing")
            .filter(|group| group.attribute("related_pin") == Some(related) && group.attribute("timing_type") == Some(timing_type))
            .collect();
        match found.as_slice() {
            [one] => Ok(one),
            _ => Err(Error::new(format!("{}: {} pin {} has {} {} groups from {} where one is read", self.path.display(), cell, pin, found.len(), timing_type, related))),
        }
    }

    // A table of one or two variables, looked up at the value given for each variable that its template names
    fn lookup(&self, holder: &Group, kind: &str, at: &[(&str, f64)], unit: f64) -> Result<f64> {
        let group = holder.children(kind).next().ok_or_else(|| Error::at(&self.path, holder.line, format!("no {}", kind)))?;
        let fail = |what: String| Error::at(&self.path, group.line, format!("{} table: {}", kind, what));
        let template = liberty::template(&self.library, group, &self.path)?;
        let mut indexes = Vec::new();
        let mut values_at = Vec::new();
        for number in 1..=3 {
            let Some(variable) = template.attribute(&format!("variable_{}", number)) else { break };
            let value = at.iter().find(|(name, _)| *name == variable).map(|(_, value)| *value);
            let value = value.ok_or_else(|| fail(format!("template '{}' has variable_{} '{}', which is not read here", template.name(), number, variable)))?;
            let key = format!("index_{}", number);
            let words = group.values(&key).or_else(|| template.values(&key)).ok_or_else(|| fail(format!("no {}", key)))?;
            let scale = if variable == "total_output_net_capacitance" { self.units.cap } else { self.units.time };
            let index = liberty::numbers(&words.join(",")).map_err(|error| fail(format!("{}: {}", key, error.message)))?;
            indexes.push(index.into_iter().map(|value| value * scale).collect::<Vec<f64>>());
            values_at.push(value);
        }
        let rows = group.values("values").ok_or_else(|| fail("no values".to_string()))?;
        let rows: Vec<Vec<f64>> = rows
            .iter()
            .map(|row| liberty::numbers(row).map(|row| row.into_iter().map(|value| value * unit).collect()).map_err(|error| fail(format!("values: {}", error.message))))
            .collect::<Result<_>>()?;
        let table = match (indexes.as_slice(), rows.as_slice()) {
            ([index], [row]) => Table { slews: index.clone(), loads: vec![0.0], values: row.iter().map(|value| vec![*value]).collect() },
            ([first, second], _) => Table { slews: first.clone(), loads: second.clone(), values: rows.clone() },
            _ => return Err(fail(format!("{} variables and {} rows, where one row of one variable or a table of two is read", indexes.len(), rows.len()))),
        };
        let fits = table.values.len() == table.slews.len() && table.values.iter().all(|row| row.len() == table.loads.len());
        if !fits || table.slews.is_empty() {
            return Err(fail(format!("{} values do not fit an index of {} by {}", table.values.iter().map(Vec::len).sum::<usize>(), table.slews.len(), table.loads.len())));
        }
        if [&table.slews, &table.loads].iter().any(|index| index.windows(2).any(|pair| pair[1] <= pair[0])) {
            return Err(fail("an index does not rise".to_string()));
        }
        if table.values.iter().flatten().any(|value| !value.is_finite()) {
            return Err(fail("a value is not finite".to_string()));
        }
        match values_at.as_slice() {
            [one] => table.lookup(*one, 0.0),
            [first, second] => table.lookup(*first, *second),
            _ => Err(fail("no variable".to_string())),
        }
    }

    // setup_rising or hold_rising of a data pin, rise_constraint for data rising and fall_constraint for falling
    pub fn constraint(&self, cell: &str, pin: &str, clock: &str, timing_type: &str, data_rises: bool, data_slew: f64, clock_slew: f64) -> Result<f64> {
        let group = self.timing_group(cell, pin, clock, timing_type)?;
        let kind = if data_rises { "rise_constraint" } else { "fall_constraint" };
        self.lookup(group, kind, &[("constrained_pin_transition", data_slew), ("related_pin_transition", clock_slew)], self.units.time)
    }

    // min_pulse_width of a clock pin: rise_constraint for the high pulse, fall_constraint for the low
    pub fn pulse_width(&self, cell: &str, pin: &str, high: bool, slew: f64) -> Result<f64> {
        let group = self.timing_group(cell, pin, pin, "min_pulse_width")?;
        let kind = if high { "rise_constraint" } else { "fall_constraint" };
        self.lookup(group, kind, &[("related_pin_transition", slew)], self.units.time)
    }

    // rise_power plus fall_power of an input's one internal_power group
    pub fn input_energy(&self, cell: &str, pin: &str, slew: f64) -> Result<f64> {
        let groups: Vec<&Group> = self.pin(cell, pin)?.children("internal_power").collect();
        let [group] = groups.as_slice() else {
            return Err(Error::new(format!("{}: {} pin {} has {} internal_power groups where one is read", self.path.display(), cell, pin, groups.len())));
        };
        let mut energy = 0.0;
        for kind in ["rise_power", "fall_power"] {
            energy += self.lookup(group, kind, &[("input_transition_time", slew)], self.units.energy)?;
        }
        Ok(energy)
    }
}

// The kit's energy per cycle as a power tool adds it up: the clock's rise and fall, and with data toggling half
// of the output's rise and fall, half of the data's and half of the load's C V^2
pub fn kit_cycle_energy(lib: &KitLiberty, kit: &str, flop: &FlopMeasured, slew: f64, load: f64, vdd: f64, toggling: bool) -> Result<f64> {
    let mut energy = lib.input_energy(kit, &flop.clock, slew)?;
    if toggling {
        energy += 0.5 * lib.energy(kit, &flop.output, &flop.clock, slew, load)?;
        energy += 0.5 * lib.input_energy(kit, &flop.data, slew)?;
        energy += 0.5 * load * vdd * vdd;
    }
    Ok(energy)
}

// ---------------------------------------------------------------------------
// Page
// ---------------------------------------------------------------------------

fn ratio_text(value: f64) -> String {
    format!("{:.2}", value)
}

pub fn write_figures(page: &Page, text: &mut String) -> Result<()> {
    let cell = page.cell;
    let short = cell.name.trim_start_matches(crate::netlist::CELL_PREFIX);
    let names = [cell.name.as_str(), page.kit];

    let _ = writeln!(text, "## 3. Simulated figures");
    let _ = writeln!(text);
    let _ = writeln!(
        text,
        "Both cells are simulated in one ngspice session per corner with {}, on the netlists that `signoff extract` writes. \
         CLK and D are driven by straight ramps, delay is taken at 50 % of the supply and slew from 20 to 80 %, and each clock edge is placed by its 50 % time. \
         The third column interpolates the kit's own Liberty at the same slews and loads, where the kit ships a file for that process and supply.",
        page.models
    );
    let _ = writeln!(text);

    for (index, measured) in page.measured.iter().enumerate() {
        let section = index + 1;
        let corner = &measured.corner;
        let flop = measured.flop.as_ref().ok_or_else(|| Error::new(format!("{}: corner {} has no flip-flop figures", cell.name, corner.name)))?;
        let [ours, theirs] = &flop.cells;
        for figures in &flop.cells {
            if figures.clock_to_output.len() != POINTS.len() || figures.energy.len() != ENERGY_POINTS.len() {
                return Err(Error::new(format!(
                    "{}: corner {} has {} clock-to-output points and {} energy points, where the page has {} and {}",
                    cell.name,
                    corner.name,
                    figures.clock_to_output.len(),
                    figures.energy.len(),
                    POINTS.len(),
                    ENERGY_POINTS.len()
                )));
            }
        }
        let kit_lib = page.kit_lib.filter(|_| corner.process == "tt");
        let heading = kit_heading(page, kit_lib);
        let kit_value = |value: &dyn Fn(&KitLiberty) -> Result<f64>, format: fn(f64) -> String| -> Result<String> {
            match kit_lib {
                Some(lib) => value(lib).map(format),
                None => Ok(String::new()),
            }
        };
        let _ = writeln!(text, "### 3.{} Corner {}", section, corner.name);
        let _ = writeln!(text);
        let _ = writeln!(text, "The figures below were made by {} ({}).", provenance(page, &corner.name), measured.version);
        match kit_lib {
            Some(lib) => {
                let _ = writeln!(text, "The kit's Liberty column is read from `{}`.", lib.name);
            }
            None => {
                let _ = writeln!(text, "The kit ships no Liberty file at this corner, so its column is empty.");
            }
        }
        let _ = writeln!(text);
        let (slew, load) = CONSTRAINT_POINT;

        // Pin capacitance
        let _ = writeln!(
            text,
            "Table 3.{}.1 gives the input capacitance as charge over swing, in fF. The charge of {} is taken while {} is low, at a slew of {} ps. \
             The charge of {} is taken over clock cycles that leave {} unchanged, at a slew of {} ps and a load of {} fF.",
            section,
            flop.data,
            flop.clock,
            ps(slew),
            flop.clock,
            flop.output,
            ps(slew),
            ff(load)
        );
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for (pin, charges) in [(&flop.data, [ours.data_charge, theirs.data_charge]), (&flop.clock, [ours.clock_charge, theirs.clock_charge])] {
            for (slot, (edge, key)) in [("rise", "rise_capacitance"), ("fall", "fall_capacitance")].into_iter().enumerate() {
                rows.push(vec![
                    format!("{} {}", pin, edge),
                    ff(charges[0][slot] / corner.vdd),
                    ff(charges[1][slot] / corner.vdd),
                    kit_value(&|lib| lib.capacitance(page.kit, pin, key), ff)?,
                ]);
            }
        }
        table(text, &["pin", short, page.kit, &heading], &rows);

        // Setup and hold
        let _ = writeln!(
            text,
            "Table 3.{}.2 gives setup and hold of {} on the rising edge of {}, in ps, at a data and clock slew of {} ps and a load of {} fF. \
             Setup is the least time from the {} edge to the {} edge, and hold the least time from the {} edge to the {} edge, at which {} takes the right value \
             with a clock-to-output delay no more than 10 % above its value at a long setup. Each is found by bisection to 0.1 ps.",
            section,
            flop.data,
            flop.clock,
            ps(slew),
            ff(load),
            flop.data,
            flop.clock,
            flop.clock,
            flop.data,
            flop.output
        );
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for (slot, (timing_type, data_rises)) in CONSTRAINTS.into_iter().enumerate() {
            let kind = if timing_type == "setup_rising" { "setup" } else { "hold" };
            rows.push(vec![
                format!("{}, {} {}", kind, flop.data, if data_rises { "rising" } else { "falling" }),
                ps(ours.constraints[slot]),
                ps(theirs.constraints[slot]),
                kit_value(&|lib| lib.constraint(page.kit, &flop.data, &flop.clock, timing_type, data_rises, slew, slew), ps)?,
            ]);
        }
        table(text, &["constraint", short, page.kit, &heading], &rows);

        // Clock to output
        let _ = writeln!(
            text,
            "Table 3.{}.3 gives the delay from the rising edge of {} to {} and the slew of {}, in ps, at three points of clock slew and load. \
             Each output edge is stored from a long setup.",
            section, flop.clock, flop.output, flop.output
        );
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for (point, (slew, load)) in POINTS.iter().enumerate() {
            let at = format!("{} to {}, {} ps, {} fF", flop.clock, flop.output, ps(*slew), ff(*load));
            let entries: [(&str, &str, fn(&ClockToOutput) -> f64); 4] = [
                ("delay, output rising", "cell_rise", |f| f.rise_delay),
                ("delay, output falling", "cell_fall", |f| f.fall_delay),
                ("slew, output rising", "rise_transition", |f| f.rise_transition),
                ("slew, output falling", "fall_transition", |f| f.fall_transition),
            ];
            for (label, kind, pick) in entries {
                rows.push(vec![
                    format!("{}: {}", at, label),
                    ps(pick(&ours.clock_to_output[point])),
                    ps(pick(&theirs.clock_to_output[point])),
                    kit_value(&|lib| lib.timing(page.kit, &flop.output, &flop.clock, kind, *slew, *load), ps)?,
                ]);
            }
        }
        table(text, &["arc and point", short, page.kit, &heading], &rows);

        // Pulse widths
        let _ = writeln!(
            text,
            "Table 3.{}.4 gives the least width of a {} pulse, in ps, at 50 % of the supply, at a clock slew of {} ps and a load of {} fF. \
             A high pulse must store either value, and a low pulse must let the next rising edge store either value, by the 10 % rule of table 3.{}.2.",
            section,
            flop.clock,
            ps(slew),
            ff(load),
            section
        );
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for (slot, label) in ["high", "low"].into_iter().enumerate() {
            rows.push(vec![
                format!("{} {}", flop.clock, label),
                ps(ours.pulse[slot]),
                ps(theirs.pulse[slot]),
                kit_value(&|lib| lib.pulse_width(page.kit, &flop.clock, slot == 0, slew), ps)?,
            ]);
        }
        table(text, &["pulse", short, page.kit, &heading], &rows);

        // Clock energy per cycle
        let _ = writeln!(
            text,
            "Table 3.{}.5 gives the energy drawn from VPWR and VPB over one whole clock cycle (a rising and a falling edge of {}), less leakage, in fJ. \
             With {} steady, {} does not switch. With {} toggling, {} changes while {} is low in every cycle, {} switches at every rising edge, \
             and the figure is the mean of a cycle in which {} rises and one in which it falls, with the charge that the load draws. \
             The kit's Liberty column adds {}'s rise_power and fall_power, and with {} toggling also half of the rise_power and fall_power of {} from {}, \
             half of those of {} and half of the load's C V^2, as a power tool adds them up.",
            section,
            flop.clock,
            flop.data,
            flop.output,
            flop.data,
            flop.data,
            flop.clock,
            flop.output,
            flop.output,
            flop.clock,
            flop.data,
            flop.output,
            flop.clock,
            flop.data
        );
        let _ = writeln!(text);
        let mut rows = Vec::new();
        let mut steady_ratio: Option<(String, f64)> = None;
        for (point, (slew, load)) in ENERGY_POINTS.iter().enumerate() {
            let at = format!("{} ps, {} fF", ps(*slew), ff(*load));
            let cases = [
                (format!("{} and {} low", flop.data, flop.output), ours.energy[point].steady[0], theirs.energy[point].steady[0], false),
                (format!("{} and {} high", flop.data, flop.output), ours.energy[point].steady[1], theirs.energy[point].steady[1], false),
                (format!("{} toggling", flop.data), ours.energy[point].toggling, theirs.energy[point].toggling, true),
            ];
            for (label, mine, kit, toggling) in cases {
                let label = format!("{}, {}", label, at);
                let ratio = energy_ratio(mine, kit, &format!("{} at corner {}, {}", cell.name, corner.name, label))?;
                if !toggling && steady_ratio.as_ref().is_none_or(|(_, known)| ratio > *known) {
                    steady_ratio = Some((label.clone(), ratio));
                }
                rows.push(vec![
                    label,
                    fj(mine),
                    fj(kit),
                    ratio_text(ratio),
                    kit_value(&|lib| kit_cycle_energy(lib, page.kit, flop, *slew, *load, corner.vdd, toggling), fj)?,
                ]);
            }
        }
        table(text, &["cycle", short, page.kit, "ratio", &heading], &rows);
        let (label, ratio) = steady_ratio.expect("energy points are listed");
        let _ = writeln!(
            text,
            "With {} steady, {} draws at most {} times the energy per clock cycle of {} ({}).",
            flop.data,
            short,
            ratio_text(ratio),
            page.kit,
            label
        );
        let _ = writeln!(text);

        // Leakage
        let _ = writeln!(
            text,
            "Table 3.{}.6 gives the leakage in each state of {}, {} and {}, in pW, as the power from every source at gmin 1e-15. \
             Each state is written by clock and data edges and held, and the power is read as the mean over the end of the hold.",
            section, flop.clock, flop.data, flop.output
        );
        let _ = writeln!(text);
        let mut rows = Vec::new();
        for (state, powers) in &measured.leakage {
            rows.push(vec![format!("`{}`", function::minterm(state)), pw(powers[0]), pw(powers[1]), kit_value(&|lib| lib.leakage(page.kit, state), pw)?]);
        }
        table(text, &["state", short, page.kit, &heading], &rows);
        let summary = leakage_summary(&measured.leakage, names)?;
        let _ = writeln!(
            text,
            "The highest leakage of {} is {} pW, in state `{}`, and that of {} is {} pW, in state `{}`. \
             The greatest ratio of {} to {} in one state is {}, in state `{}`.",
            short,
            pw(summary.worst[0].1),
            summary.worst[0].0,
            page.kit,
            pw(summary.worst[1].1),
            summary.worst[1].0,
            short,
            page.kit,
            ratio_text(summary.ratio.1),
            summary.ratio.0
        );
        let _ = writeln!(text);
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::super::{Measured, PairExtraction, Parasitics};
    use super::*;
    use crate::char::library::Corner;
    use crate::netlist;
    use std::path::{Path, PathBuf};

    const KIT: &str = "sky130_fd_sc_hd__dfxtp_1";
    const NS: f64 = 1e-9;
    const PS: f64 = 1e-12;
    const FF: f64 = 1e-15;

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
    }

    fn case_text() -> String {
        std::fs::read_to_string(root().join("tests/cases/datasheet/dfxtp_1.lib")).unwrap()
    }

    fn case() -> KitLiberty {
        KitLiberty::read(&root().join("tests/cases/datasheet/dfxtp_1.lib")).unwrap()
    }

    // The case file changed once, written under target/
    fn changed(name: &str, old: &str, new: &str) -> KitLiberty {
        let text = case_text();
        assert!(text.contains(old), "no '{}' in the case file", old);
        let path = root().join("target/test-datasheet/sequential").join(name);
        crate::error::write_file(&path, text.replacen(old, new, 1).as_bytes()).unwrap();
        KitLiberty::read(&path).unwrap()
    }

    fn close(found: f64, expected: f64, tolerance: f64) -> bool {
        (found - expected).abs() <= tolerance
    }

    // ---------------------------------------------------------------------------
    // The kit's Liberty values
    // ---------------------------------------------------------------------------

    #[test]
    fn constraints_of_the_kit_at_its_grid_and_between() {
        let lib = case();
        let setup = |rises: bool, data: f64, clock: f64| lib.constraint(KIT, "D", "CLK", "setup_rising", rises, data, clock).unwrap();
        let hold = |rises: bool, data: f64, clock: f64| lib.constraint(KIT, "D", "CLK", "hold_rising", rises, data, clock).unwrap();

        // index_1 is the clock's slew and index_2 the data's: unequal corners in both orders
        assert!(close(setup(true, 0.01 * NS, 0.01 * NS), 0.0508281 * NS, 1e-18));
        assert!(close(setup(true, 0.5 * NS, 0.01 * NS), 0.1649557 * NS, 1e-18));
        assert!(close(setup(true, 0.01 * NS, 0.5 * NS), -0.0181335 * NS, 1e-18));
        assert!(close(setup(false, 1.5 * NS, 1.5 * NS), 0.4036113 * NS, 1e-18));
        assert!(close(hold(true, 0.5 * NS, 0.01 * NS), -0.1316588 * NS, 1e-18));
        assert!(close(hold(false, 0.01 * NS, 0.5 * NS), 0.0636374 * NS, 1e-18));

        // bilinear at the page's point, worked by hand
        let (slew, _) = CONSTRAINT_POINT;
        assert!(close(setup(true, slew, slew), 58.712 * PS, 0.01 * PS), "{}", setup(true, slew, slew));
        assert!(close(setup(false, slew, slew), 121.763 * PS, 0.01 * PS));
        assert!(close(hold(true, slew, slew), -35.445 * PS, 0.01 * PS));
        assert!(close(hold(false, slew, slew), -64.092 * PS, 0.01 * PS));
    }

    #[test]
    fn pulse_widths_energies_and_pins_of_the_kit() {
        let lib = case();
        assert!(close(lib.pulse_width(KIT, "CLK", true, 0.01 * NS).unwrap(), 0.1686861 * NS, 1e-18));
        assert!(close(lib.pulse_width(KIT, "CLK", false, 0.01 * NS).unwrap(), 0.2082325 * NS, 1e-18));
        assert!(close(lib.pulse_width(KIT, "CLK", true, 0.1 * NS).unwrap(), 290.764 * PS, 0.01 * PS));
        assert!(close(lib.pulse_width(KIT, "CLK", false, 0.1 * NS).unwrap(), 323.047 * PS, 0.01 * PS));
        assert!(close(lib.input_energy(KIT, "CLK", 0.01 * NS).unwrap(), 40.5342 * FF, 1e-21), "{}", lib.input_energy(KIT, "CLK", 0.01 * NS).unwrap());
        assert!(close(lib.input_energy(KIT, "D", 1.5 * NS).unwrap(), (6.4295 + 0.3431) * FF, 1e-21));
        assert!(close(lib.capacitance(KIT, "CLK", "rise_capacitance").unwrap(), 1.877 * FF, 1e-21));
        assert!(close(lib.capacitance(KIT, "D", "fall_capacitance").unwrap(), 1.681 * FF, 1e-21));
        assert!(close(lib.timing(KIT, "Q", "CLK", "cell_rise", 0.122474 * NS, 9.00162 * FF).unwrap(), 0.3697138 * NS, 1e-17));
        assert!(close(lib.timing(KIT, "Q", "CLK", "fall_transition", 0.01 * NS, 0.5 * FF).unwrap(), 0.017013 * NS, 1e-17));
        let state = |clock: bool, data: bool, output: bool| vec![("CLK".to_string(), clock), ("D".to_string(), data), ("Q".to_string(), output)];
        assert!(close(lib.leakage(KIT, &state(true, true, false)).unwrap(), 9.126e-12, 1e-20));
        assert!(close(lib.leakage(KIT, &state(false, true, false)).unwrap(), 9.2298e-12, 1e-20));
        assert!(close(lib.leakage(KIT, &state(false, false, true)).unwrap(), 8.3967e-12, 1e-20));
    }

    #[test]
    fn kit_energy_per_cycle_adds_what_a_power_tool_adds() {
        let lib = case();
        let flop = measured_flop(1.0, 1.0);
        let steady = kit_cycle_energy(&lib, KIT, &flop, 0.01 * NS, 0.5 * FF, 1.8, false).unwrap();
        assert!(close(steady, 40.5342 * FF, 1e-21), "{}", steady);
        // clock 40.5342, half of Q's 17.7646 + 19.0634, half of D's 5.4714 - 0.4267, half of 0.5 fF by 1.8 V squared
        let toggling = kit_cycle_energy(&lib, KIT, &flop, 0.01 * NS, 0.5 * FF, 1.8, true).unwrap();
        assert!(close(toggling, (40.5342 + 18.414 + 2.52235 + 0.81) * FF, 1e-21), "{}", toggling);
    }

    #[test]
    fn missing_or_garbled_kit_tables_are_refused() {
        let slew = 0.1 * NS;
        let lib = changed("no_pulse.lib", "timing_type : \"min_pulse_width\";", "timing_type : \"minimum_period\";");
        assert!(lib.pulse_width(KIT, "CLK", true, slew).unwrap_err().message.contains("CLK has 0 min_pulse_width groups from CLK where one is read"));

        let lib = changed("no_hold_rise.lib", "rise_constraint (\"vio_3_3_1\") {\n                    index_1(\"0.0100000000, 0.5000000000, 1.5000000000\");\n                    index_2(\"0.0100000000, 0.5000000000, 1.5000000000\");\n                    values(\"-0.0285176000", "rise_other (\"vio_3_3_1\") {\n                    index_1(\"0.0100000000, 0.5000000000, 1.5000000000\");\n                    index_2(\"0.0100000000, 0.5000000000, 1.5000000000\");\n                    values(\"-0.0285176000");
        assert!(lib.constraint(KIT, "D", "CLK", "hold_rising", true, slew, slew).unwrap_err().message.contains("no rise_constraint"));
        assert!(lib.constraint(KIT, "D", "CLK", "hold_rising", false, slew, slew).is_ok());

        for (name, old, new, expected) in [
            ("garbled_pulse.lib", "0.1686861000", "0.16868x1000", "values: '0.16868x1000' is not a number"),
            ("garbled_index.lib", "index_1(\"0.0100000000, 0.5000000000, 1.5000000000\");\n                    values(\"0.1686861000", "index_1(\"0.0100000000, 0.5O00000000, 1.5000000000\");\n                    values(\"0.1686861000", "index_1: '0.5O00000000' is not a number"),
            ("short_pulse.lib", "0.1686861000, 0.8333333000, 2.5000000000", "0.1686861000, 0.8333333000", "2 values do not fit an index of 3 by 1"),
            ("falling_index.lib", "index_1(\"0.0100000000, 0.5000000000, 1.5000000000\");\n                    values(\"0.1686861000", "index_1(\"0.5000000000, 0.0100000000, 1.5000000000\");\n                    values(\"0.1686861000", "an index does not rise"),
            ("no_template.lib", "lu_table_template (\"constraint_3_0_1\")", "lu_table_template (\"constraint_other\")", "no template 'constraint_3_0_1'"),
            ("odd_variable.lib", "variable_1 : \"related_pin_transition\";\n        index_1(\"1, 2, 3\");\n    }\n    lu_table_template (\"del_1_7_7\")", "variable_1 : \"output_voltage\";\n        index_1(\"1, 2, 3\");\n    }\n    lu_table_template (\"del_1_7_7\")", "variable_1 'output_voltage', which is not read here"),
        ] {
            let error = changed(name, old, new).pulse_width(KIT, "CLK", true, slew).unwrap_err();
            assert!(error.message.contains(expected), "{}: {}", name, error);
        }

        let garbled = changed("garbled_setup.lib", "-0.0181335000", "-0.01813,35000");
        assert!(garbled.constraint(KIT, "D", "CLK", "setup_rising", true, slew, slew).unwrap_err().message.contains("values do not fit an index of 3 by 3"));
        let garbled = changed("garbled_energy.lib", "0.0178184000", "O.0178184000");
        assert!(garbled.input_energy(KIT, "CLK", slew).unwrap_err().message.contains("'O.0178184000' is not a number"));
        let twice = changed("two_powers.lib", "            max_transition : 1.5000000000;\n            rise_capacitance : 0.0018770000;", "            internal_power () { }\n            max_transition : 1.5000000000;\n            rise_capacitance : 0.0018770000;");
        assert!(twice.input_energy(KIT, "CLK", slew).unwrap_err().message.contains("CLK has 2 internal_power groups where one is read"));
        assert!(case().constraint(KIT, "D", "CLK", "recovery_rising", true, slew, slew).unwrap_err().message.contains("0 recovery_rising groups"));
        assert!(case().pulse_width(KIT, "GATE", true, slew).unwrap_err().message.contains("has no pin GATE"));
        assert!(case().pulse_width("sky130_fd_sc_hd__dfxtp_2", "CLK", true, slew).unwrap_err().message.contains("no cell sky130_fd_sc_hd__dfxtp_2"));
    }

    // ---------------------------------------------------------------------------
    // Worst leakage and ratios
    // ---------------------------------------------------------------------------

    fn states(values: &[(bool, bool, bool, f64, f64)]) -> Vec<(Vec<(String, bool)>, [f64; 2])> {
        values.iter().map(|(clock, data, output, ours, kit)| (vec![("CLK".to_string(), *clock), ("D".to_string(), *data), ("Q".to_string(), *output)], [*ours, *kit])).collect()
    }

    #[test]
    fn worst_states_and_ratio_in_either_order() {
        // ours leaks most in !CLK&!D&!Q, the kit in CLK&D&Q, and the greatest ratio is in CLK&!D&Q
        let list = [(false, false, false, 9e-12, 8e-12), (true, false, true, 6e-12, 2e-12), (true, true, true, 1e-12, 10e-12), (false, true, true, 2e-12, 4e-12)];
        let forward = states(&list);
        let mut backward = forward.clone();
        backward.reverse();
        for order in [forward, backward] {
            let summary = leakage_summary(&order, ["ours", "kit"]).unwrap();
            assert_eq!(summary.worst[0], ("!CLK&!D&!Q".to_string(), 9e-12));
            assert_eq!(summary.worst[1], ("CLK&D&Q".to_string(), 10e-12));
            assert_eq!(summary.ratio.0, "CLK&!D&Q");
            assert!(close(summary.ratio.1, 3.0, 1e-12));
        }

        // equal values: the first state in the list wins
        let tied = states(&[(false, false, true, 5e-12, 5e-12), (true, true, false, 5e-12, 5e-12)]);
        let summary = leakage_summary(&tied, ["ours", "kit"]).unwrap();
        assert_eq!((summary.worst[0].0.as_str(), summary.worst[1].0.as_str(), summary.ratio.0.as_str()), ("!CLK&!D&Q", "!CLK&!D&Q", "!CLK&!D&Q"));
    }

    #[test]
    fn leakage_without_a_ratio_is_refused() {
        let zero = states(&[(false, false, false, 1e-12, 2e-12), (true, false, false, 1e-12, 0.0)]);
        assert!(leakage_summary(&zero, ["ours", "kit"]).unwrap_err().message.contains("kit leaks 0e0 W in state CLK&!D&!Q, so no ratio can be formed"));
        let not_a_number = states(&[(false, false, false, f64::NAN, 2e-12)]);
        assert!(leakage_summary(&not_a_number, ["ours", "kit"]).unwrap_err().message.contains("ours: leakage NaN W in state !CLK&!D&!Q is not a number"));
        assert!(leakage_summary(&[], ["ours", "kit"]).unwrap_err().message.contains("no leakage state"));
        assert!(energy_ratio(1e-15, 0.0, "steady").unwrap_err().message.contains("steady: no ratio"));
        assert!(energy_ratio(1e-15, -2e-15, "steady").is_err());
        assert!(energy_ratio(f64::INFINITY, 2e-15, "steady").is_err());
        assert!(close(energy_ratio(1e-15, 4e-15, "steady").unwrap(), 0.25, 1e-12));
    }

    // ---------------------------------------------------------------------------
    // Page
    // ---------------------------------------------------------------------------

    fn figures(scale: f64, steady: [f64; 2]) -> FlopFigures {
        let point = |index: usize| ClockToOutput {
            rise_delay: scale * (100.0 + 10.0 * index as f64) * PS,
            fall_delay: scale * (90.0 + 10.0 * index as f64) * PS,
            rise_transition: scale * (30.0 + 20.0 * index as f64) * PS,
            fall_transition: scale * (20.0 + 20.0 * index as f64) * PS,
        };
        FlopFigures {
            clock_to_output: (0..POINTS.len()).map(point).collect(),
            constraints: [scale * 40.0 * PS, scale * 60.0 * PS, scale * -20.0 * PS, scale * -30.0 * PS],
            pulse: [scale * 150.0 * PS, scale * 170.0 * PS],
            data_charge: [scale * 1.8 * 1.5 * FF, scale * 1.8 * 1.4 * FF],
            clock_charge: [scale * 1.8 * 2.5 * FF, scale * 1.8 * 2.4 * FF],
            energy: vec![CycleEnergy { steady, toggling: 3.0 * steady[0] }, CycleEnergy { steady, toggling: 4.0 * steady[0] }],
        }
    }

    fn measured_flop(ours: f64, kit: f64) -> FlopMeasured {
        FlopMeasured {
            clock: "CLK".to_string(),
            data: "D".to_string(),
            output: "Q".to_string(),
            cells: [figures(ours, [5.0 * FF, 7.0 * FF]), figures(kit, [20.0 * FF, 20.0 * FF])],
        }
    }

    fn corner(name: &str, process: &str, temp: f64) -> Corner {
        Corner { name: name.to_string(), process: process.to_string(), vdd: 1.8, temp }
    }

    fn measured(corner: Corner, flop: FlopMeasured, leakage: Vec<(Vec<(String, bool)>, [f64; 2])>) -> Measured {
        Measured { corner, version: "ngspice-45".to_string(), points: Vec::new(), leakage, power_up: None, flop: Some(flop) }
    }

    fn eight(ours: [f64; 8], kit: [f64; 8]) -> Vec<(Vec<(String, bool)>, [f64; 2])> {
        let mut list = Vec::new();
        for (index, (clock, data, output)) in [(false, false, false), (false, false, true), (false, true, false), (false, true, true), (true, false, false), (true, false, true), (true, true, false), (true, true, true)].into_iter().enumerate() {
            list.push((vec![("CLK".to_string(), clock), ("D".to_string(), data), ("Q".to_string(), output)], [ours[index], kit[index]]));
        }
        list
    }

    fn write(all: &[Measured], lib: Option<&KitLiberty>) -> Result<String> {
        let cell = netlist::read_cell(&root().join("cells/tspcff_1.sp")).unwrap();
        let page = Page {
            cell: &cell,
            kit: KIT,
            area: (4.14, 4.08),
            kit_area: (7.36, 2.72),
            wiring: (3.1e-15, 6.2e-15),
            extraction: PairExtraction { parasitics: Parasitics::ResistanceAndCapacitance, ours_mos: true, kit_mos: true },
            picture: Some("tspcff_1.png"),
            measured: all,
            kit_lib: lib,
            command: "yolt datasheet cells/tspcff_1.sp",
            commit: "abc1234",
            models: "the kit's models".to_string(),
            kit_models: Vec::new(),
        };
        super::super::write_page(&page)
    }

    fn pico(values: [f64; 8]) -> [f64; 8] {
        values.map(|value| value * PS)
    }

    #[test]
    fn page_of_a_flip_flop() {
        let lib = case();
        // tspcff_1 leaks most in CLK&!D&!Q, dfxtp_1 in CLK&D&Q, and the greatest ratio is in CLK&!D&Q; ss takes the
        // states in the reverse order
        let leakage = eight(pico([2.0, 3.0, 1.0, 4.0, 6.0, 0.5, 1.5, 2.5]), pico([8.0, 8.0, 8.0, 8.0, 8.0, 0.1, 8.0, 9.0]));
        let mut reversed = leakage.clone();
        reversed.reverse();
        let all = [
            measured(corner("tt_027C_1v80", "tt", 27.0), measured_flop(1.0, 2.0), leakage),
            measured(corner("ss_125C_1v80", "ss", 125.0), measured_flop(1.5, 3.0), reversed),
        ];
        let text = write(&all, Some(&lib)).unwrap();
        crate::error::write_file(&root().join("target/test-datasheet/sequential/page.md"), text.as_bytes()).unwrap();
        for line in [
            "The cell is a flip-flop that stores D as its state IQ on the rising edge of CLK, and computes Q = IQ. It is compared with `sky130_fd_sc_hd__dfxtp_1`",
            "| area (um2) | 16.8912 | 20.0192 |",
            "![yolt__tspcff_1 layout](tspcff_1.png)",
            "### 3.1 Corner tt_027C_1v80",
            "made by `yolt datasheet cells/tspcff_1.sp` at commit abc1234, corner tt_027C_1v80 (ngspice-45)",
            "The kit's Liberty column is read from `dfxtp_case`.",
            "| pin | tspcff_1 | sky130_fd_sc_hd__dfxtp_1 | sky130_fd_sc_hd__dfxtp_1 Liberty (25 C) |",
            "| D rise | 1.50 | 3.00 | 1.67 |",
            "| CLK fall | 2.40 | 4.80 | 1.71 |",
            "at a data and clock slew of 100.0 ps and a load of 6.00 fF",
            "| setup, D rising | 40.0 | 80.0 | 58.7 |",
            "| setup, D falling | 60.0 | 120.0 | 121.8 |",
            "| hold, D rising | -20.0 | -40.0 | -35.4 |",
            "| hold, D falling | -30.0 | -60.0 | -64.1 |",
            "| CLK to Q, 40.0 ps, 2.00 fF: delay, output rising | 100.0 | 200.0 |",
            "| CLK to Q, 400.0 ps, 40.00 fF: slew, output falling | 60.0 | 120.0 |",
            "| CLK high | 150.0 | 300.0 | 290.8 |",
            "| CLK low | 170.0 | 340.0 | 323.0 |",
            "| cycle | tspcff_1 | sky130_fd_sc_hd__dfxtp_1 | ratio | sky130_fd_sc_hd__dfxtp_1 Liberty (25 C) |",
            "| D and Q low, 100.0 ps, 0.50 fF | 5.00 | 20.00 | 0.25 |",
            "| D and Q high, 100.0 ps, 6.00 fF | 7.00 | 20.00 | 0.35 |",
            "| D toggling, 100.0 ps, 6.00 fF | 20.00 | 80.00 | 0.25 |",
            "With D steady, tspcff_1 draws at most 0.35 times the energy per clock cycle of sky130_fd_sc_hd__dfxtp_1 (D and Q high, 100.0 ps, 0.50 fF).",
            "| `CLK&D&!Q` | 1.50 | 8.00 | 9.13 |",
            "| `CLK&!D&Q` | 0.500 | 0.100 | 8.47 |",
            "### 3.2 Corner ss_125C_1v80",
            "The kit ships no Liberty file at this corner, so its column is empty.",
            "| setup, D rising | 60.0 | 120.0 |  |",
            "| D toggling, 100.0 ps, 0.50 fF | 15.00 | 60.00 | 0.25 |  |",
        ] {
            assert!(text.contains(line), "no '{}' in\n{}", line, text);
        }
        let summary = "The highest leakage of tspcff_1 is 6.00 pW, in state `CLK&!D&!Q`, and that of sky130_fd_sc_hd__dfxtp_1 is 9.00 pW, in state `CLK&D&Q`. \
             The greatest ratio of tspcff_1 to sky130_fd_sc_hd__dfxtp_1 in one state is 5.00, in state `CLK&!D&Q`.";
        assert_eq!(text.matches(summary).count(), 2, "{}", text);
        for section in 1..=2 {
            for number in 1..=6 {
                assert!(text.contains(&format!("Table 3.{}.{} gives", section, number)), "no table 3.{}.{}", section, number);
            }
        }

        // the kit's toggling cycle at the light load, from the case file at 100 ps
        let toggling = kit_cycle_energy(&lib, KIT, &all[0].flop.clone().unwrap(), 0.1 * NS, LIGHT_LOAD_F, 1.8, true).unwrap();
        assert!(close(toggling, 61.136 * FF, 0.005 * FF), "{}", toggling);
        assert!(text.contains(&format!("| D toggling, 100.0 ps, 0.50 fF | 15.00 | 60.00 | 0.25 | {:.2} |", toggling / FF)), "{}", text);
    }

    #[test]
    fn steady_energy_ratio_is_the_greater_in_either_order() {
        let lib = case();
        let leakage = eight([1e-12; 8], [2e-12; 8]);
        for (steady, expected) in [([5.0 * FF, 9.0 * FF], "0.45 times the energy per clock cycle of sky130_fd_sc_hd__dfxtp_1 (D and Q high, 100.0 ps, 0.50 fF)"), ([9.0 * FF, 5.0 * FF], "0.45 times the energy per clock cycle of sky130_fd_sc_hd__dfxtp_1 (D and Q low, 100.0 ps, 0.50 fF)")] {
            let mut flop = measured_flop(1.0, 1.0);
            flop.cells[0].energy[0].steady = steady;
            flop.cells[0].energy[1].steady = [4.0 * FF, 4.0 * FF];
            let text = write(&[measured(corner("tt_027C_1v80", "tt", 27.0), flop, leakage.clone())], Some(&lib)).unwrap();
            assert!(text.contains(expected), "{}", text);
        }
    }

    #[test]
    fn a_page_without_its_figures_is_refused() {
        let lib = case();
        let leakage = eight([1e-12; 8], [2e-12; 8]);
        let mut short = measured_flop(1.0, 1.0);
        short.cells[1].clock_to_output.pop();
        let error = write(&[measured(corner("tt_027C_1v80", "tt", 27.0), short, leakage.clone())], Some(&lib)).unwrap_err();
        assert!(error.message.contains("has 2 clock-to-output points and 2 energy points, where the page has 3 and 2"), "{}", error);

        let mut none = measured(corner("tt_027C_1v80", "tt", 27.0), measured_flop(1.0, 1.0), leakage.clone());
        none.flop = None;
        assert!(write(&[none], Some(&lib)).unwrap_err().message.contains("corner tt_027C_1v80 has no flip-flop figures"));

        let mut zero = measured_flop(1.0, 1.0);
        zero.cells[1].energy[1].toggling = 0.0;
        let error = write(&[measured(corner("tt_027C_1v80", "tt", 27.0), zero, leakage.clone())], Some(&lib)).unwrap_err();
        assert!(error.message.contains("D toggling, 100.0 ps, 6.00 fF: no ratio"), "{}", error);

        let mut lacking = eight([1e-12; 8], [2e-12; 8]);
        lacking[3].1[1] = 0.0;
        let error = write(&[measured(corner("ss_125C_1v80", "ss", 125.0), measured_flop(1.0, 1.0), lacking)], None).unwrap_err();
        assert!(error.message.contains("sky130_fd_sc_hd__dfxtp_1 leaks 0e0 W in state !CLK&D&Q"), "{}", error);

        // a kit Liberty that lacks the flip-flop's tables fails the page at tt
        let no_pulse = changed("page_no_pulse.lib", "timing_type : \"min_pulse_width\";", "timing_type : \"minimum_period\";");
        let error = write(&[measured(corner("tt_027C_1v80", "tt", 27.0), measured_flop(1.0, 1.0), leakage)], Some(&no_pulse)).unwrap_err();
        assert!(error.message.contains("0 min_pulse_width groups"), "{}", error);
    }
}
