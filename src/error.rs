// ---------------------------------------------------------------------------
// error.rs: one error type for every command
// ---------------------------------------------------------------------------

use std::fmt;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Error {
    pub message: String,
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn new(message: impl Into<String>) -> Error {
        Error { message: message.into() }
    }

    pub fn at(path: &Path, line: usize, message: impl fmt::Display) -> Error {
        Error::new(format!("{}:{}: {}", path.display(), line, message))
    }

    pub fn io(path: &Path, error: std::io::Error) -> Error {
        Error::new(format!("{}: {}", path.display(), error))
    }
}

impl fmt::Display for Error {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(&self.message)
    }
}

impl std::error::Error for Error {}

// The last part of a path, so that a header does not change with the folder a file was read from
pub fn file_name(path: &Path) -> String {
    path.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_else(|| path.display().to_string())
}

pub fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|error| Error::io(path, error))
}

// Write through a temporary file and rename, so that a failed run leaves no partial view.
pub fn write_file(path: &Path, bytes: &[u8]) -> Result<()> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|error| Error::io(parent, error))?;
    }
    let temporary = path.with_extension("partial");
    std::fs::write(&temporary, bytes).map_err(|error| Error::io(&temporary, error))?;
    std::fs::rename(&temporary, path).map_err(|error| Error::io(path, error))
}
