// ---------------------------------------------------------------------------
// pool.rs: jobs shared among a fixed number of workers
// ---------------------------------------------------------------------------

use crate::error::{Error, Result};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

// Runs every job, each worker in its own empty folder under root, and returns the results in job order.
// Every job runs even when another fails, and every failure is reported.
pub fn run<J, R, F>(jobs: &[J], workers: usize, root: &Path, work: F) -> Result<Vec<R>>
where
    J: Sync,
    R: Send,
    F: Fn(&J, &Path) -> Result<R> + Sync,
{
    if workers == 0 {
        return Err(Error::new("the number of workers must be at least 1"));
    }
    let workers = workers.min(jobs.len().max(1));
    let mut folders: Vec<PathBuf> = Vec::new();
    for index in 0..workers {
        let folder = root.join(format!("worker-{}", index));
        if folder.exists() {
            std::fs::remove_dir_all(&folder).map_err(|error| Error::io(&folder, error))?;
        }
        std::fs::create_dir_all(&folder).map_err(|error| Error::io(&folder, error))?;
        folders.push(folder);
    }

    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Result<R>>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for folder in &folders {
            let (next, results, work) = (&next, &results, &work);
            scope.spawn(move || loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(index) else { break };
                let result = work(job, folder);
                results.lock().expect("no worker panics while holding the results")[index] = Some(result);
            });
        }
    });

    let mut values = Vec::new();
    let mut failures = Vec::new();
    for result in results.into_inner().expect("workers have ended") {
        match result {
            Some(Ok(value)) => values.push(value),
            Some(Err(error)) => failures.push(error.message),
            None => failures.push("a job was not run".to_string()),
        }
    }
    if !failures.is_empty() {
        return Err(Error::new(format!("{} of {} jobs failed:\n{}", failures.len(), jobs.len(), failures.join("\n"))));
    }
    Ok(values)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn root(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("target/test-pool").join(name)
    }

    #[test]
    fn keeps_job_order_and_one_folder_per_worker() {
        let jobs: Vec<u32> = (0..9).collect();
        let results = run(&jobs, 3, &root("order"), |job, folder| Ok((job * 2, folder.to_path_buf()))).unwrap();
        assert_eq!(results.iter().map(|(value, _)| *value).collect::<Vec<_>>(), (0..9).map(|job| job * 2).collect::<Vec<_>>());
        let mut folders: Vec<_> = results.iter().map(|(_, folder)| folder.clone()).collect();
        folders.sort();
        folders.dedup();
        assert!(!folders.is_empty() && folders.len() <= 3, "{:?}", folders);
    }

    #[test]
    fn reports_every_failure_and_refuses_no_workers() {
        let jobs: Vec<u32> = (0..4).collect();
        let error = run(&jobs, 2, &root("fail"), |job, _| if job % 2 == 1 { Err(Error::new(format!("job {} broke", job))) } else { Ok(*job) })
            .unwrap_err();
        assert!(error.message.starts_with("2 of 4 jobs failed"), "{}", error.message);
        assert!(error.message.contains("job 1 broke") && error.message.contains("job 3 broke"), "{}", error.message);
        assert!(run(&jobs, 0, &root("none"), |job, _| Ok(*job)).is_err());
    }
}
