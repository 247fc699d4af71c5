// ---------------------------------------------------------------------------
// ngspice.rs: one ngspice process driven over a pipe
// ---------------------------------------------------------------------------

use crate::error::{self, Error, Result};
use std::io::{Read, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::mpsc::{self, Receiver, RecvTimeoutError};
use std::time::{Duration, Instant};

const MARKER:       &str = "@@yolt-done";
const LOST:         &str = "session lost";
const OUTPUT_TAIL:  usize = 12;
const ANSWER_LIMIT: Duration = Duration::from_secs(600);
const CLOCK_TICKS_PER_S: f64 = 100.0;

// Commands that open a control block would swallow the marker that ends each command.
const BLOCK_COMMANDS: &[&str] = &["if", "while", "repeat", "dowhile", "foreach", "define"];

// Set before the deck is read, as a .spiceinit would; -n keeps any user's .spiceinit out.
const PREAMBLE: &[&str] = &["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue"];

static STARTS: AtomicUsize = AtomicUsize::new(0);

// Number of ngspice processes started by this program so far
pub fn starts() -> usize {
    STARTS.load(Ordering::SeqCst)
}

// ---------------------------------------------------------------------------
// Simulator set-up
// ---------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Setup {
    pub program:      PathBuf,
    pub models:       PathBuf,
    pub answer_limit: Duration,
}

impl Setup {
    pub fn kit() -> Result<Setup> {
        let models = crate::pdk_root()?.join("sky130A/libs.tech/combined/sky130.lib.spice");
        Ok(Setup { program: PathBuf::from("ngspice"), models, answer_limit: ANSWER_LIMIT })
    }
}

// ---------------------------------------------------------------------------
// Output reading
// ---------------------------------------------------------------------------

// ngspice in pipe mode echoes each command, behind a prompt such as "ngspice 12 -> " after the first.
fn is_echo(line: &str, sent: &[&str]) -> bool {
    let text = line.trim();
    let echoed = match text.strip_prefix("ngspice ").and_then(|rest| rest.split_once(" -> ")) {
        Some((number, rest)) if number.chars().all(|c| c.is_ascii_digit()) => rest.trim(),
        _ => text,
    };
    sent.iter().any(|command| echoed == command.trim())
}

// A measure's own result line, "name = 1.5e-11 ...", whatever its name.
fn is_result(text: &str) -> bool {
    let Some((name, value)) = text.split_once('=') else { return false };
    let name = name.trim();
    let word = value.split_whitespace().next().unwrap_or("");
    !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') && word.parse::<f64>().is_ok()
}

// ngspice asks on standard input after some netlist errors, and would take the next command as its answer.
fn is_question(line: &str) -> bool {
    line.to_ascii_lowercase().contains("y/n")
}

pub fn is_error(line: &str) -> bool {
    let text = line.trim().to_ascii_lowercase();
    if is_result(&text) {
        return false;
    }
    const INSIDE: &[&str] = &[
        "fatal error",
        "failed!",
        "aborted",
        "no such command",
        "not available",
        "too few args",
        "too many args",
        "timestep too small",
        "singular matrix",
        "could not find",
        "not found",
        "undefined parameter",
    ];
    text.starts_with("error") || INSIDE.iter().any(|phrase| text.contains(phrase))
}

// The value of one measure, printed as "name = value" and perhaps followed by targ= and trig=.
pub fn measured_value(name: &str, lines: &[String]) -> Result<f64> {
    let mut values = Vec::new();
    for line in lines {
        let Some((left, right)) = line.split_once('=') else { continue };
        if !left.trim().eq_ignore_ascii_case(name) {
            continue;
        }
        let word = right.split_whitespace().next().unwrap_or("");
        let value: f64 = word
            .parse()
            .map_err(|_| Error::new(format!("measure {}: cannot read '{}' as a number in '{}'", name, word, line.trim())))?;
        if !value.is_finite() {
            return Err(Error::new(format!("measure {}: value {} is not finite", name, word)));
        }
        values.push(value);
    }
    match values.as_slice() {
        [value] => Ok(*value),
        [] => Err(Error::new(format!("measure {}: ngspice printed no value", name))),
        _ => Err(Error::new(format!("measure {}: ngspice printed {} values", name, values.len()))),
    }
}

// ---------------------------------------------------------------------------
// Session
// ---------------------------------------------------------------------------

pub struct Session {
    child:        Child,
    input:        ChildStdin,
    output:       Receiver<Vec<u8>>,
    pending:      Vec<u8>,
    deck:         PathBuf,
    answer_limit: Duration,
    commands:     usize,
    temperature:  Option<f64>,
    broken:       Option<String>,
}

impl Session {
    // Writes the deck into the folder and loads it, with the models of one corner, into a new ngspice.
    pub fn start(setup: &Setup, folder: &Path, name: &str, corner: &str, circuit: &str) -> Result<Session> {
        if !setup.models.is_file() {
            return Err(Error::new(format!("{}: missing model file", setup.models.display())));
        }
        let models = std::fs::canonicalize(&setup.models).map_err(|error| Error::io(&setup.models, error))?;
        if models.display().to_string().contains(char::is_whitespace) {
            return Err(Error::new(format!("{}: ngspice cannot read a .lib path with white space", models.display())));
        }
        let deck = folder.join(format!("{}.cir", name));
        let text = format!("* {} at corner {}\n.lib {} {}\n{}\n.end\n", name, corner, models.display(), corner, circuit.trim_end());
        error::write_file(&deck, text.as_bytes())?;

        let (mut reader, writer) = std::io::pipe().map_err(|error| Error::new(format!("cannot make a pipe for ngspice ({})", error)))?;
        let writer_copy = writer.try_clone().map_err(|error| Error::new(format!("cannot make a pipe for ngspice ({})", error)))?;
        let mut child = Command::new(&setup.program)
            .args(["-p", "-n"])
            .current_dir(folder)
            .stdin(Stdio::piped())
            .stdout(writer)
            .stderr(writer_copy)
            .spawn()
            .map_err(|error| Error::new(format!("cannot start {} ({})", setup.program.display(), error)))?;
        STARTS.fetch_add(1, Ordering::SeqCst);
        let input = child.stdin.take().expect("stdin is piped");

        // Output arrives on a thread, so that a silent ngspice meets the answer limit instead of a blocked read.
        let (sender, output) = mpsc::channel();
        std::thread::spawn(move || {
            let mut chunk = [0u8; 8192];
            loop {
                match reader.read(&mut chunk) {
                    Ok(0) | Err(_) => break,
                    Ok(count) => {
                        if sender.send(chunk[..count].to_vec()).is_err() {
                            break;
                        }
                    }
                }
            }
        });

        let mut session = Session {
            child,
            input,
            output,
            pending: Vec::new(),
            deck,
            answer_limit: setup.answer_limit,
            commands: 0,
            temperature: None,
            broken: None,
        };
        for command in PREAMBLE {
            session.run(command)?;
        }
        session.run(&format!("source {}", error::file_name(&session.deck)))?;
        Ok(session)
    }

    fn failure(&self, command: &str, lines: &[String], what: &str) -> Error {
        let start = lines.len().saturating_sub(OUTPUT_TAIL);
        let mut message = format!("ngspice, deck {}, command '{}': {}", self.deck.display(), command, what);
        for line in &lines[start..] {
            message.push_str("\n  | ");
            message.push_str(line);
        }
        Error::new(message)
    }

    // Sends one command and returns what ngspice printed for it; any error line fails. After a question, a
    // time-out or an early end, ngspice's state is unknown, so every later command is refused.
    pub fn run(&mut self, command: &str) -> Result<Vec<String>> {
        if let Some(earlier) = &self.broken {
            return Err(self.failure(command, &[], &format!("the session stopped at an earlier command ({})", earlier)));
        }
        let result = self.exchange(command);
        if let Err(error) = &result {
            if error.message.contains(LOST) {
                self.broken = Some(command.to_string());
            }
        }
        result
    }

    fn exchange(&mut self, command: &str) -> Result<Vec<String>> {
        if command.contains('\n') || command.contains(MARKER) {
            return Err(Error::new(format!("ngspice command '{}' must be one line without {}", command, MARKER)));
        }
        let first = command.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
        if BLOCK_COMMANDS.contains(&first.as_str()) {
            return Err(Error::new(format!("ngspice command '{}' opens a control block, which the driver cannot end", command)));
        }
        self.commands += 1;
        let marker = format!("{}-{}", MARKER, self.commands);
        let echo = format!("echo {}", marker);
        let sent = writeln!(self.input, "{}\n{}", command, echo).and_then(|_| self.input.flush());
        if let Err(error) = sent {
            // ngspice may end while the command is written; what it printed last says why
            let deadline = Instant::now() + self.answer_limit;
            while let Ok(chunk) = self.output.recv_timeout(deadline.saturating_duration_since(Instant::now())) {
                self.pending.extend(chunk);
            }
            let lines: Vec<String> = String::from_utf8_lossy(&self.pending)
                .lines()
                .map(|line| line.trim_end().to_string())
                .filter(|line| !line.trim().is_empty())
                .collect();
            let what = format!("{}: ngspice ended before the command finished (writing it: {})", LOST, error);
            return Err(self.failure(command, &lines, &what));
        }

        let deadline = Instant::now() + self.answer_limit;
        let mut lines: Vec<String> = Vec::new();
        loop {
            while let Some(end) = self.pending.iter().position(|byte| *byte == b'\n') {
                let line = String::from_utf8_lossy(&self.pending[..end]).trim_end().to_string();
                self.pending.drain(..=end);
                if line.trim() == marker {
                    if let Some(error) = lines.iter().find(|line| is_error(line)) {
                        let what = error.trim().to_string();
                        return Err(self.failure(command, &lines, &what));
                    }
                    return Ok(lines);
                }
                if !line.trim().is_empty() && !is_echo(&line, &[command, &echo]) {
                    lines.push(line);
                }
            }
            let partial = String::from_utf8_lossy(&self.pending).to_string();
            if let Some(question) = lines.iter().map(String::as_str).chain([partial.as_str()]).find(|line: &&str| is_question(line)) {
                let what = format!("{}: ngspice asks '{}'", LOST, question.trim());
                return Err(self.failure(command, &lines, &what));
            }
            let left = deadline.saturating_duration_since(Instant::now());
            match self.output.recv_timeout(left) {
                Ok(chunk) => self.pending.extend(chunk),
                Err(RecvTimeoutError::Timeout) => {
                    lines.push(partial);
                    let what = format!("{}: no answer within {} s", LOST, self.answer_limit.as_secs_f64());
                    return Err(self.failure(command, &lines, &what));
                }
                Err(RecvTimeoutError::Disconnected) => {
                    lines.push(partial);
                    return Err(self.failure(command, &lines, &format!("{}: ngspice ended before the command finished", LOST)));
                }
            }
        }
    }

    // "meas tran NAME ..." or "meas dc NAME ...": the value of NAME.
    pub fn measure(&mut self, statement: &str) -> Result<f64> {
        let words: Vec<&str> = statement.split_whitespace().collect();
        if words.len() < 4 || !words[0].eq_ignore_ascii_case("meas") {
            return Err(Error::new(format!("'{}' is not a measure statement", statement)));
        }
        let lines = self.run(statement)?;
        measured_value(words[2], &lines).map_err(|error| self.failure(statement, &lines, &error.message))
    }

    pub fn version(&mut self) -> Result<String> {
        let command = "version -s";
        let lines = self.run(command)?;
        let found = lines.iter().find_map(|line| line.split_whitespace().find(|word| word.starts_with("ngspice-")).map(str::to_string));
        found.ok_or_else(|| self.failure(command, &lines, "no ngspice-N version in its output"))
    }

    pub fn set_temperature(&mut self, celsius: f64) -> Result<()> {
        if !celsius.is_finite() || celsius < -273.15 {
            return Err(Error::new(format!("{} C is no temperature", celsius)));
        }
        self.run(&format!("option temp={}", celsius))?;
        self.temperature = Some(celsius);
        Ok(())
    }

    // Loads, slews and parameters change in place between characterisation points.
    #[cfg_attr(not(test), allow(dead_code))]
    pub fn alter(&mut self, device: &str, value: &str) -> Result<()> {
        one_word(device)?;
        one_word(value)?;
        self.run(&format!("alter {} {}", device, value)).map(|_| ())
    }

    // A parameter takes effect at the next reset.
    #[cfg_attr(not(test), allow(dead_code))]
    pub fn alterparam(&mut self, name: &str, value: &str) -> Result<()> {
        one_word(name)?;
        one_word(value)?;
        self.run(&format!("alterparam {}={}", name, value)).map(|_| ())
    }

    // reset returns the circuit to the deck's .temp, so the session's temperature is set again.
    #[cfg_attr(not(test), allow(dead_code))]
    pub fn reset(&mut self) -> Result<()> {
        self.run("reset")?;
        if let Some(celsius) = self.temperature {
            self.set_temperature(celsius)?;
        }
        Ok(())
    }

    // CPU seconds of the ngspice process so far, from /proc (Linux clock ticks of 100 Hz)
    pub fn cpu_seconds(&self) -> Result<f64> {
        let path = PathBuf::from(format!("/proc/{}/stat", self.child.id()));
        let text = std::fs::read_to_string(&path).map_err(|error| Error::io(&path, error))?;
        let after_name = text.rsplit_once(')').map(|(_, rest)| rest).unwrap_or("");
        let fields: Vec<&str> = after_name.split_whitespace().collect();
        let ticks = |index: usize| fields.get(index).and_then(|field| field.parse::<u64>().ok());
        match (ticks(11), ticks(12)) {
            (Some(user), Some(system)) => Ok((user + system) as f64 / CLOCK_TICKS_PER_S),
            _ => Err(Error::new(format!("{}: cannot read the CPU times", path.display()))),
        }
    }

    pub fn finish(mut self) -> Result<()> {
        let _ = writeln!(self.input, "quit");
        let _ = self.input.flush();
        let deadline = Instant::now() + self.answer_limit;
        loop {
            match self.output.recv_timeout(deadline.saturating_duration_since(Instant::now())) {
                Ok(_) => continue,
                Err(RecvTimeoutError::Disconnected) => break,
                Err(RecvTimeoutError::Timeout) => {
                    return Err(Error::new(format!("ngspice, deck {}: still running after quit", self.deck.display())));
                }
            }
        }
        let status = self.child.wait().map_err(|error| Error::new(format!("ngspice, deck {}: {}", self.deck.display(), error)))?;
        if !status.success() {
            return Err(Error::new(format!("ngspice, deck {}: exited with {}", self.deck.display(), status)));
        }
        Ok(())
    }
}

fn one_word(text: &str) -> Result<()> {
    if text.is_empty() || text.contains(char::is_whitespace) {
        return Err(Error::new(format!("'{}' must be one word", text)));
    }
    Ok(())
}

impl Drop for Session {
    fn drop(&mut self) {
        if let Ok(None) = self.child.try_wait() {
            let _ = self.child.kill();
            let _ = self.child.wait();
        }
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn lines(text: &[&str]) -> Vec<String> {
        text.iter().map(|line| line.to_string()).collect()
    }

    #[test]
    fn reads_one_measure() {
        let printed = lines(&["tf                  =  3.137414e-11 targ=  1.080289e-09 trig=  1.048914e-09"]);
        assert_eq!(measured_value("tf", &printed).unwrap(), 3.137414e-11);
        assert_eq!(measured_value("TF", &printed).unwrap(), 3.137414e-11);
    }

    #[test]
    fn refuses_missing_garbled_or_doubled_measures() {
        assert!(measured_value("tf", &lines(&["tr = 1e-11"])).unwrap_err().message.contains("no value"));
        assert!(measured_value("tf", &lines(&["tf = 1.2.3e-11"])).unwrap_err().message.contains("cannot read"));
        assert!(measured_value("tf", &lines(&["tf = nan"])).unwrap_err().message.contains("not finite"));
        assert!(measured_value("tf", &lines(&["tf = 1e-11", "tf = 2e-11"])).unwrap_err().message.contains("2 values"));
        assert!(measured_value("tf", &lines(&["tf ="])).is_err());
    }

    #[test]
    fn knows_error_lines_from_notes() {
        for line in [
            "Error: measure  bad  when(WHEN) : out of interval",
            " meas tran bad when v(OUT)=5 failed!",
            "ERROR, library file /x.lib, section definition nocorner not found",
            "foo: no such command available in ngspice",
            "Warning from checkvalid: vector zz is not available or has zero length.",
            "alterparam: too few args.",
            "dc simulation(s) aborted",
            "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
            "Undefined parameter [nothere]",
        ] {
            assert!(is_error(line), "{}", line);
        }
        for line in [
            "Note: No compatibility mode selected!",
            "Circuit: * calibration at corner tt",
            "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000",
            "No. of Data Rows : 12026",
            "tf                  =  3.137414e-11 targ=  1.080289e-09 trig=  1.048914e-09",
            "option SCALE: Scale is set to 1e-06 for instance and model parameters",
            "error_margin        =  5.000000e-01",
            "aborted             =  5.000000e-01 targ=  1.0e-09",
        ] {
            assert!(!is_error(line), "{}", line);
        }
    }

    // -----------------------------------------------------------------
    // Sessions on a small model file
    // -----------------------------------------------------------------

    // ngspice prints a measure to seven digits.
    const CLOSE: f64 = 1e-6;
    const DIVIDER: &str = ".param rtop=1k\nV1 a 0 DC 1\nR1 a b {rtop}\nR2 b 0 1k tc1=0.01";

    fn setup(name: &str) -> (Setup, PathBuf) {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/test-ngspice").join(name);
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let models = folder.join("small.lib");
        std::fs::write(&models, ".lib tt\n.param unused=1\n.endl tt\n").unwrap();
        (Setup { program: PathBuf::from("ngspice"), models, answer_limit: ANSWER_LIMIT }, folder)
    }

    fn divider_output(session: &mut Session) -> f64 {
        session.run("dc v1 0 1 1").unwrap();
        session.measure("meas dc vb find v(b) at=1").unwrap()
    }

    #[test]
    fn changes_temperature_parameters_and_sources_in_place() {
        let (setup, folder) = setup("in_place");
        let mut session = Session::start(&setup, &folder, "divider", "tt", DIVIDER).unwrap();
        assert!((divider_output(&mut session) - 0.5).abs() < CLOSE);

        // R2 doubles at 127 C (tc1 = 0.01 over 100 C), and stays so across a reset
        session.set_temperature(127.0).unwrap();
        assert!((divider_output(&mut session) - 2.0 / 3.0).abs() < CLOSE);
        session.alterparam("rtop", "2k").unwrap();
        session.reset().unwrap();
        assert!((divider_output(&mut session) - 0.5).abs() < CLOSE);

        session.alter("v1", "2").unwrap();
        session.run("op").unwrap();
        let printed = session.run("print v(b)").unwrap();
        assert!((measured_value("v(b)", &printed).unwrap() - 1.0).abs() < CLOSE);
        assert_eq!(session.version().unwrap(), "ngspice-45");
        let cpu = session.cpu_seconds().unwrap();
        assert!((0.0..60.0).contains(&cpu), "{}", cpu);
        session.finish().unwrap();
    }

    #[test]
    fn failing_measure_names_its_command_and_deck() {
        let (setup, folder) = setup("failing_measure");
        let mut session = Session::start(&setup, &folder, "divider", "tt", DIVIDER).unwrap();
        session.run("dc v1 0 1 1").unwrap();
        let error = session.measure("meas dc beyond find v(b) at=5").unwrap_err();
        assert!(error.message.contains("command 'meas dc beyond find v(b) at=5'"), "{}", error.message);
        assert!(error.message.contains("out of interval"), "{}", error.message);
        assert!(error.message.contains("divider.cir"), "{}", error.message);

        // the session goes on after a failed command
        assert!((divider_output(&mut session) - 0.5).abs() < CLOSE);
        assert!(session.run("frobnicate").unwrap_err().message.contains("no such command"));
        assert!(session.alter("r9", "2k").is_err());
        assert!(session.alterparam("nothing", "1").is_err());
        assert!(session.measure("print v(b)").is_err());
        assert!(session.run("op\nop").is_err());
        assert!(session.run("repeat 2").unwrap_err().message.contains("opens a control block"));
        assert!(session.set_temperature(-300.0).is_err());
        assert!(session.set_temperature(f64::NAN).is_err());
        assert!(session.alterparam("rtop", "2k 3k").is_err());
        assert!(session.alter("r1", "").is_err());

        // a measure may be called error or aborted
        session.run("dc v1 0 1 1").unwrap();
        assert!((session.measure("meas dc error_margin find v(b) at=1").unwrap() - 0.5).abs() < CLOSE);
        assert!((session.measure("meas dc aborted find v(b) at=1").unwrap() - 0.5).abs() < CLOSE);
    }

    #[test]
    fn netlist_question_fails_at_once_with_the_deck_line() {
        let (setup, folder) = setup("question");
        let error = Session::start(&setup, &folder, "undefined", "tt", "V1 a 0 1\nR1 a 0 {nothere}").err().unwrap();
        assert!(error.message.contains("command 'source undefined.cir': session lost: ngspice asks"), "{}", error.message);
        assert!(error.message.contains("Undefined parameter [nothere]"), "{}", error.message);
        assert!(error.message.contains("Netlist line no."), "{}", error.message);
    }

    #[test]
    fn silent_program_meets_the_answer_limit() {
        let (setup, folder) = setup("silent");
        let program = folder.join("silent-ngspice");
        std::fs::write(&program, "#!/bin/sh\nexec sleep 30\n").unwrap();
        std::fs::set_permissions(&program, std::os::unix::fs::PermissionsExt::from_mode(0o755)).unwrap();
        let silent = Setup { program, answer_limit: Duration::from_secs(1), ..setup };
        let clock = Instant::now();
        let error = Session::start(&silent, &folder, "divider", "tt", DIVIDER).err().unwrap();
        assert!(error.message.contains("no answer within 1 s"), "{}", error.message);
        assert!(clock.elapsed() < Duration::from_secs(20));
    }

    #[test]
    fn model_path_with_white_space_is_refused() {
        let (setup, folder) = setup("white space");
        let error = Session::start(&setup, &folder, "divider", "tt", DIVIDER).err().unwrap();
        assert!(error.message.contains("cannot read a .lib path with white space"), "{}", error.message);
    }

    #[test]
    fn missing_model_file_corner_or_program_fails() {
        let (setup, folder) = setup("missing");
        let absent = Setup { models: folder.join("nokit.lib"), ..setup.clone() };
        let error = Session::start(&absent, &folder, "divider", "tt", DIVIDER).err().unwrap();
        assert!(error.message.contains("nokit.lib: missing model file"), "{}", error.message);

        let error = Session::start(&setup, &folder, "divider", "nocorner", DIVIDER).err().unwrap();
        assert!(error.message.contains("nocorner not found"), "{}", error.message);
        assert!(error.message.contains("ngspice ended before the command finished"), "{}", error.message);

        let no_program = Setup { program: folder.join("no-ngspice"), ..setup.clone() };
        let error = Session::start(&no_program, &folder, "divider", "tt", DIVIDER).err().unwrap();
        assert!(error.message.contains("cannot start"), "{}", error.message);
    }

    // A program that ends at once may close its input before the command is written; either way the same message.
    #[test]
    fn a_program_that_ends_at_once_fails_alike() {
        let (setup, folder) = setup("ends");
        let at_once = Setup { program: PathBuf::from("/bin/true"), ..setup.clone() };
        for _ in 0..5 {
            let error = Session::start(&at_once, &folder, "divider", "tt", DIVIDER).err().unwrap();
            assert!(error.message.contains("ngspice ended before the command finished"), "{}", error.message);
        }
    }

    #[test]
    fn ended_session_fails_the_next_command() {
        let (setup, folder) = setup("ended");
        let mut session = Session::start(&setup, &folder, "divider", "tt", DIVIDER).unwrap();
        assert!(session.run("quit").unwrap_err().message.contains("ngspice ended before the command finished"));
        assert!(session.run("op").unwrap_err().message.contains("the session stopped at an earlier command (quit)"));
    }

    #[test]
    fn knows_its_echo() {
        let sent = ["meas tran x when v(a)=1", "echo @@yolt-done-3"];
        assert!(is_echo("ngspice 12 -> meas tran x when v(a)=1", &sent));
        assert!(is_echo("ngspice 13 -> echo @@yolt-done-3", &sent));
        assert!(is_echo("set num_threads=1", &["set num_threads=1"]));
        assert!(!is_echo("ngspice-45 done", &["quit"]));
        assert!(!is_echo("tf = 1e-11", &sent));
        // a prompt with other text behind it is output, and is read for errors
        assert!(!is_echo("ngspice 12 -> Error: no such vector", &sent));
    }
}
