// ==================================================================================================
// files.rs
// Reading and writing files with plain errors
// ==================================================================================================

use std::io;
use std::path::Path;

/// Reason of a file error in plain words
pub fn reason(error: &io::Error) -> String {
    match error.kind() {
        io::ErrorKind::NotFound => "no such file".into(),
        io::ErrorKind::PermissionDenied => "permission denied".into(),
        io::ErrorKind::IsADirectory => "it is a folder".into(),
        io::ErrorKind::InvalidData => "it is not UTF-8 text".into(),
        _ => {
            let text = error.to_string();
            let text = match text.find(" (os error") {
                Some(end) => text[..end].to_string(),
                None => text,
            };
            let mut letters = text.chars();
            match letters.next() {
                Some(first) => first.to_lowercase().chain(letters).collect(),
                None => "unknown error".into(),
            }
        }
    }
}

pub fn read_text(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("cannot read {}: {}", path.display(), reason(&error)))
}

pub fn read_bytes(path: &Path) -> Result<Vec<u8>, String> {
    std::fs::read(path).map_err(|error| format!("cannot read {}: {}", path.display(), reason(&error)))
}

pub fn make_folder(path: &Path) -> Result<(), String> {
    std::fs::create_dir_all(path).map_err(|error| format!("cannot make {}: {}", path.display(), reason(&error)))
}

/// Whole file, its folder made first
pub fn write(path: &Path, bytes: &[u8]) -> Result<(), String> {
    if let Some(folder) = path.parent() {
        make_folder(folder)?;
    }
    std::fs::write(path, bytes).map_err(|error| format!("cannot write {}: {}", path.display(), reason(&error)))
}

/// File removed, where there was one
pub fn remove_if_present(path: &Path) -> Result<(), String> {
    match std::fs::remove_file(path) {
        Err(error) if error.kind() != io::ErrorKind::NotFound => Err(format!("cannot remove {}: {}", path.display(), reason(&error))),
        _ => Ok(()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn errors_read_plainly() {
        let missing = read_text(Path::new("tests/cases/no_such_file.txt")).unwrap_err();
        assert_eq!(missing, "cannot read tests/cases/no_such_file.txt: no such file");
        let folder = read_text(Path::new("tests")).unwrap_err();
        assert_eq!(folder, "cannot read tests: it is a folder");
        let other = reason(&io::Error::new(io::ErrorKind::Other, "Disk quota exceeded (os error 122)"));
        assert_eq!(other, "disk quota exceeded");
    }
}
